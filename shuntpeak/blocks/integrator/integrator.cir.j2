* shuntpeak gm-C integrate-and-dump (issue 12, block 3): AC-coupled pseudo-differential NMOS
* transconductor with NMOS cascodes into cap_cmim integrating capacitors, PMOS loads (fixed part
* plus a common-mode-feedback part), continuous-time CMFB (two differential pairs against vref,
* no resistive load on the outputs), and a CMOS transmission-gate dump switch across the outputs.
* generated from shuntpeak/blocks/integrator/integrator.cir.j2 and {{ sizing_file }}; every value traces to the sizing.
* pins: inp inn (detector output, AC-coupled inside: high-pass RB*CAC)
*       outp outn (integrator output = comparator input; v(outp,outn) = G_i * integral of v(inp,inn))
*       rst (dump control, 1.2 V logic: high = dump (outputs shorted), low = integrate / hold)
*       vdd gnd iref (reference current from the bias cell, sunk into the block: iref flows into the pin)
{% macro mos(name, d, g, s, b, key) -%}
{% set p = m[key] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ 'nmos' if p.type == 'n' else 'pmos' }} w={{ p.wf | sp }}u l={{ p.l | sp }}u ng=1 m={{ p.ng }}
{%- endmacro %}
{% macro res(name, a, b, key) -%}
X{{ name }} {{ a }} {{ b }} gnd rppd w={{ r[key].w | sp }}u l={{ r[key].l | sp }}u
{%- endmacro %}
{% macro cap(name, a, b, key) -%}
X{{ name }} {{ a }} {{ b }} cap_cmim w={{ c[key].w | sp }}u l={{ c[key].l | sp }}u
{%- endmacro %}

.subckt integrator inp inn outp outn rst vdd gnd iref
* --- bias: iref into the diode MB, the reference of the NMOS mirrors MND (load branch) and MT (CMFB tails) ---
{{ mos('MB', 'iref', 'iref', 'gnd', 'gnd', 'MB') }}
{{ cap('CB', 'iref', 'gnd', 'Cdec') }}
* --- vref from a vdd divider (0.696 V at 1.2 V: the outputs settle 3-4 mV above it at tt,
*     at the comparator's 0.70 V) ---
{{ res('RR1', 'vdd', 'vref', 'Rr1') }}
{{ res('RR3', 'vref', 'gnd', 'Rr3') }}
{{ cap('CVR', 'vref', 'gnd', 'Cdec') }}
* --- input-pair bias and cascode gate from one branch: MPV (a copy of the load diode MPD) feeds
*     the diode MBI (input devices' gate bias, at a quarter of MB's current density: the input
*     pair sits deeper in weak inversion, more gm per µA) under the diode MCD (MC at its current
*     density): vcas = V_GS(MBI) + V_GS(MCD) puts the input devices' drains at MBI's own V_DS,
*     so the mirror MBI -> MI holds at every corner and supply ---
{{ mos('MPV', 'vcas', 'vbp', 'vdd', 'vdd', 'MPV') }}
{{ mos('MCD', 'vcas', 'vcas', 'vbi', 'gnd', 'MCD') }}
{{ mos('MBI', 'vbi', 'vbi', 'gnd', 'gnd', 'MBI') }}
{{ cap('CBI', 'vbi', 'gnd', 'Cdec') }}
{{ cap('CVC', 'vcas', 'gnd', 'Cdec') }}
* --- input coupling: removes the detector's DC (offset, its drift, the noise mean) ---
{{ cap('CACP', 'inp', 'gp', 'Cac') }}
{{ cap('CACN', 'inn', 'gn', 'Cac') }}
{{ res('RBP', 'vbi', 'gp', 'Rb') }}
{{ res('RBN', 'vbi', 'gn', 'Rb') }}
* --- pseudo-differential transconductor with cascodes: inp up -> outn down ---
{{ mos('MI1', 'dp', 'gp', 'gnd', 'gnd', 'MI') }}
{{ mos('MI2', 'dn', 'gn', 'gnd', 'gnd', 'MI') }}
{{ mos('MC1', 'outn', 'vcas', 'dp', 'gnd', 'MC') }}
{{ mos('MC2', 'outp', 'vcas', 'dn', 'gnd', 'MC') }}
* --- PMOS loads: fixed part MPF (mirror of MPD, fed by MND from iref through its cascode MCN)
*     and CMFB part MPC ---
{{ mos('MND', 'nd', 'iref', 'gnd', 'gnd', 'MND') }}
{{ mos('MCN', 'vbp', 'vcas', 'nd', 'gnd', 'MCN') }}
{{ mos('MPD', 'vbp', 'vbp', 'vdd', 'vdd', 'MPD') }}
{{ mos('MPF1', 'outn', 'vbp', 'vdd', 'vdd', 'MPF') }}
{{ mos('MPF2', 'outp', 'vbp', 'vdd', 'vdd', 'MPF') }}
{{ mos('MPC1', 'outn', 'vcmfb', 'vdd', 'vdd', 'MPC') }}
{{ mos('MPC2', 'outp', 'vcmfb', 'vdd', 'vdd', 'MPC') }}
* --- integrating capacitors ---
{{ cap('CIP', 'outp', 'gnd', 'Cint') }}
{{ cap('CIN', 'outn', 'gnd', 'Cint') }}
* --- CMFB: pairs (outp | vref) and (outn | vref); the vref-side current sets vcmfb (diode MPB):
*     output CM up -> less current in MPB -> vcmfb up -> MPC sources less -> CM down ---
{{ mos('MS1', 'na', 'outp', 'ct1', 'gnd', 'MS') }}
{{ mos('MS2', 'vcmfb', 'vref', 'ct1', 'gnd', 'MS') }}
{{ mos('MS3', 'na', 'outn', 'ct2', 'gnd', 'MS') }}
{{ mos('MS4', 'vcmfb', 'vref', 'ct2', 'gnd', 'MS') }}
{{ mos('MT1', 'ct1', 'iref', 'gnd', 'gnd', 'MT') }}
{{ mos('MT2', 'ct2', 'iref', 'gnd', 'gnd', 'MT') }}
{{ mos('MPA', 'na', 'na', 'vdd', 'vdd', 'MPB') }}
{{ mos('MPB', 'vcmfb', 'vcmfb', 'vdd', 'vdd', 'MPB') }}
* --- dump: transmission gate across the outputs; rstb from an inverter. The PMOS switch sits in
*     its own n-well tied to vref (≈ its source/drain level): no body effect, so it conducts at
*     ss/cold/1.14 V where the NMOS (V_GS ≈ 0.45 V) is off ---
{{ mos('MIN', 'rstb', 'rst', 'gnd', 'gnd', 'MINN') }}
{{ mos('MIP', 'rstb', 'rst', 'vdd', 'vdd', 'MINP') }}
{{ mos('MRN', 'outp', 'rst', 'outn', 'gnd', 'MRN') }}
{{ mos('MRP', 'outp', 'rstb', 'outn', 'vref', 'MRP') }}
.ends integrator
