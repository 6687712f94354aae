* shuntpeak squaring energy detector (issue 12): two-stage differential RF front, then a
* pseudo-differential MOS square-law core with a matched no-signal reference branch.
* generated from shuntpeak/blocks/squarer/squarer.cir.j2 and {{ sizing_file }}; every value traces to the sizing.
* pins: in (RF input, AC-coupled inside) outp outn (detector output: v(outp,outn) = +K*A^2 for a
*   sine of amplitude A at in; outp = reference branch, outn = squaring branch)
*   vdd gnd iref (reference current from the bias cell, sunk into the block: iref flows into the pin)
* RF devices are written one finger per instance (m = fingers) with the kit's rfmode=1 gate resistance.
{% macro mos(name, d, g, s, b, key, rf=False) -%}
{% set p = m[key] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ 'nmos' if p.type == 'n' else 'pmos' }} w={{ p.wf | sp }}u l={{ p.l | sp }}u ng=1 m={{ p.ng }}{{ ' rfmode=1' if rf else '' }}
{%- endmacro %}
{% macro res(name, a, b, key) -%}
X{{ name }} {{ a }} {{ b }} gnd rppd w={{ r[key].w | sp }}u l={{ r[key].l | sp }}u
{%- endmacro %}
{% macro cap(name, a, b, key) -%}
X{{ name }} {{ a }} {{ b }} cap_cmim w={{ c[key].w | sp }}u l={{ c[key].l | sp }}u
{%- endmacro %}

.subckt squarer in outp outn vdd gnd iref
* --- bias: iref into the diode MB (same L as the core: the core's gate bias and the tails' mirror) ---
{{ mos('MB', 'iref', 'iref', 'gnd', 'gnd', 'MB') }}
{{ cap('CB', 'iref', 'gnd', 'Cdec') }}
* --- stage 1 gate bias: divider from vdd, decoupled ---
{{ res('RV1', 'vdd', 'vb1', 'Rtop') }}
{{ res('RV2', 'vb1', 'gnd', 'Rbot') }}
{{ cap('CV1', 'vb1', 'gnd', 'Cdec') }}
* --- stage 1: single-to-differential pair; g1b is AC-grounded ---
{{ cap('CIN', 'in', 'g1a', 'Cin') }}
{{ res('RG1A', 'vb1', 'g1a', 'Rg') }}
{{ res('RG1B', 'vb1', 'g1b', 'Rg') }}
{{ cap('CG1B', 'g1b', 'gnd', 'Cin') }}
{{ mos('M1A', 'd1a', 'g1a', 't1', 'gnd', 'M1', True) }}
{{ mos('M1B', 'd1b', 'g1b', 't1', 'gnd', 'M1', True) }}
{{ mos('MT1', 't1', 'iref', 'gnd', 'gnd', 'MT1') }}
{{ res('RL1A', 'vdd', 'd1a', 'RL1') }}
{{ res('RL1B', 'vdd', 'd1b', 'RL1') }}
* --- stage 2: differential pair, DC-coupled from stage 1 ---
{{ mos('M2A', 'd2a', 'd1a', 't2', 'gnd', 'M2', True) }}
{{ mos('M2B', 'd2b', 'd1b', 't2', 'gnd', 'M2', True) }}
{{ mos('MT2', 't2', 'iref', 'gnd', 'gnd', 'MT2') }}
{{ res('RL2A', 'vdd', 'd2a', 'RL2') }}
{{ res('RL2B', 'vdd', 'd2b', 'RL2') }}
* --- AC coupling into the core gates, biased from the iref diode ---
{{ cap('CCA', 'd2a', 'ga', 'Cc') }}
{{ cap('CCB', 'd2b', 'gb', 'Cc') }}
{{ res('RCA', 'iref', 'ga', 'Rc') }}
{{ res('RCB', 'iref', 'gb', 'Rc') }}
* --- square-law core: MSA/MSB driven in antiphase, drains tied: the fundamental cancels, v^2 remains ---
{{ mos('MSA', 'outn', 'ga', 'gnd', 'gnd', 'MSA', True) }}
{{ mos('MSB', 'outn', 'gb', 'gnd', 'gnd', 'MS', True) }}
{{ res('RLSN', 'vdd', 'outn', 'RLS') }}
* --- reference branch: the same two devices at the same bias, no signal ---
{{ mos('MRA', 'outp', 'iref', 'gnd', 'gnd', 'MS') }}
{{ mos('MRB', 'outp', 'iref', 'gnd', 'gnd', 'MS') }}
{{ res('RLSP', 'vdd', 'outp', 'RLS') }}
.ends squarer
