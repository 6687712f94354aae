* shuntpeak squaring energy detector (issue 12): single-to-differential RF front (active balun)
* driving a source-coupled MOS squarer, with a matched no-signal reference pair.
* generated from shuntpeak/blocks/squarer/squarer.cir.j2 and {{ sizing_file }}; every value traces to the sizing.
* pins: in (RF input, AC-coupled inside)
*       outp outn (detector output: v(outn,outp) = +K*A^2 for a sine of amplitude A at in;
*                  outn = source node of the squaring pair, outp = source node of the reference pair)
*       vdd gnd iref (reference current from the bias cell, sunk into the block: iref flows into the pin)
* Squaring: MSA/MSB form a differential pair with a current-source tail; driven in antiphase by
* +-v, the shared source node rises by v^2/(2 Vov) (strong inversion) or v^2/(2 n Ut) (weak),
* and the fundamental cancels there. The reference pair MRA/MRB sits at the same gate common
* mode (the midpoint of RCMA/RCMB across the balun outputs) with no differential drive, so the
* balun's common-mode level and its low-frequency noise cancel in v(outn,outp).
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
* --- bias: iref into the diode MB; the three tails mirror it ---
{{ mos('MB', 'iref', 'iref', 'gnd', 'gnd', 'MB') }}
{{ cap('CB', 'iref', 'gnd', 'Cdec') }}
* --- balun gate bias: resistor from vdd into a diode + resistor, decoupled ---
{{ res('RV1', 'vdd', 'vb1', 'Rtop') }}
* (diode-referenced: vb1 = V_GS(MR) + I*Rbot, I = (vdd - vb1)/Rtop: tracks the balun's V_GS, less of vdd)
{{ mos('MR', 'vb1', 'vb1', 'xr', 'gnd', 'MR') }}
{{ res('RV2', 'xr', 'gnd', 'Rbot') }}
{{ cap('CV1', 'vb1', 'gnd', 'Cdec') }}
* --- active balun: single-ended in (RIN defines the input's DC level when a DC-blocked
*     source such as the LNA drives it), g1b AC-grounded ---
{{ res('RIN', 'in', 'gnd', 'Rin') }}
{{ cap('CIN', 'in', 'g1a', 'Cin') }}
{{ res('RG1A', 'vb1', 'g1a', 'Rg') }}
{{ res('RG1B', 'vb1', 'g1b', 'Rg') }}
{{ cap('CG1B', 'g1b', 'gnd', 'Cin') }}
{{ mos('M1A', 'd1a', 'g1a', 't1', 'gnd', 'M1', True) }}
{{ mos('M1B', 'd1b', 'g1b', 't1', 'gnd', 'M1', True) }}
{{ mos('MT1', 't1', 'iref', 'gnd', 'gnd', 'MT1') }}
{{ res('RL1A', 'vdd', 'd1a', 'RL1') }}
{{ res('RL1B', 'vdd', 'd1b', 'RL1') }}
* --- common-mode sense of the balun outputs (gate level of the reference pair) ---
{{ res('RCMA', 'd1a', 'cm', 'Rcm') }}
{{ res('RCMB', 'd1b', 'cm', 'Rcm') }}
* --- squaring pair: DC-coupled to the balun; its source node is outn ---
{{ mos('MSA', 'vdd', 'd1a', 'outn', 'gnd', 'MS', True) }}
{{ mos('MSB', 'vdd', 'd1b', 'outn', 'gnd', 'MS', True) }}
{{ mos('MTS', 'outn', 'iref', 'gnd', 'gnd', 'MTS') }}
* --- reference pair: same devices and tail, both gates at the common mode ---
{{ mos('MRA', 'vdd', 'cm', 'outp', 'gnd', 'MS', True) }}
{{ mos('MRB', 'vdd', 'cm', 'outp', 'gnd', 'MS', True) }}
{{ mos('MTR', 'outp', 'iref', 'gnd', 'gnd', 'MTS') }}
.ends squarer
