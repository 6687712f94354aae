* StrongARM comparator: inverter buffers into an SR latch (pull-downs + cross-coupled inverters), shuntpeak issue 4
* Ports: inp inn clk q qb outp outn vdd vss
*   clk low  : reset, outp/outn and the input-pair drains dip/din precharged to vdd
*   clk high : evaluate; inp > inn pulls outn low -> sn high -> q = 1
*   sn/sp are inverter buffers (identical loads on outp/outn whatever the latch holds);
*   q/qb hold the decision from one evaluation to the next (full clock period).
{% macro dev(name, d, g, s, b, key, extra='') -%}
{% set p = sz.devices[key] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ 'nmos' if p.type == 'n' else 'pmos' }} w={{ p.w | sp }}u l={{ p.l | sp }}u ng={{ p.ng }}
{%- endmacro %}
{% macro dummy(name, d, rail, key, nf) -%}
{% set p = sz.devices[key] -%}
X{{ name }} {{ d }} {{ rail }} {{ rail }} {{ rail }} sg13_lv_{{ 'nmos' if p.type == 'n' else 'pmos' }} w={{ (p.w / p.ng * nf) | sp }}u l={{ p.l | sp }}u ng={{ nf }}
{%- endmacro %}
.subckt sacomp inp inn clk q qb outp outn vdd vss
* tail switch and input pair
{{ dev('M0', 'tail', 'clk', 'vss', 'vss', 'tail') }}
{{ dev('M1', 'dip', 'inp', 'tail', 'vss', 'inpair') }}
{{ dev('M2', 'din', 'inn', 'tail', 'vss', 'inpair') }}
* cross-coupled latch
{{ dev('M3', 'outn', 'outp', 'dip', 'vss', 'latn') }}
{{ dev('M4', 'outp', 'outn', 'din', 'vss', 'latn') }}
{{ dev('M5', 'outn', 'outp', 'vdd', 'vdd', 'latp') }}
{{ dev('M6', 'outp', 'outn', 'vdd', 'vdd', 'latp') }}
* reset devices
{{ dev('M7', 'outn', 'clk', 'vdd', 'vdd', 'rstout') }}
{{ dev('M8', 'outp', 'clk', 'vdd', 'vdd', 'rstout') }}
{% if 'rstint' in sz.devices %}
{{ dev('M9', 'dip', 'clk', 'vdd', 'vdd', 'rstint') }}
{{ dev('M10', 'din', 'clk', 'vdd', 'vdd', 'rstint') }}
{% else %}
* (no reset on dip/din: they precharge through M3/M4 to VDD - VTN while outp/outn are reset)
{% endif %}
{% if 'eqser' in sz.devices %}
* dip/din equaliser during reset, two PMOS in series through the mid node eqm (drawn as one
* island centred on the axis, its own mirror image): dip and din settle equal at VDD - VTN
{{ dev('M23', 'dip', 'clk', 'eqm', 'vdd', 'eqser') }}
{{ dev('M24', 'din', 'clk', 'eqm', 'vdd', 'eqser') }}
{% endif %}
{% if 'eqint' in sz.devices %}
* dip/din equaliser during reset (no charge from VDD: both settle at VDD - VTN, equal)
{{ dev('M23', 'dip', 'clk', 'din', 'vdd', 'eqint') }}
{{ dev('M24', 'din', 'clk', 'dip', 'vdd', 'eqint') }}
{% endif %}
{% if 'nandp' in sz.devices %}
* NAND SR latch driven directly by the StrongARM outputs: q = NAND(outn, qb), qb = NAND(outp, q).
* outn falling pulls q up at once (M12) and opens q's pull-down stack (M11 under M17); outp/outn
* reset high = hold. The pull-down stacks have the outn/outp gate at the rail, so its drain
* (xq/xqb) is at 0 in both held states.
{{ dev('M11', 'xq', 'outn', 'vss', 'vss', 'nandn') }}
{{ dev('M12', 'q', 'outn', 'vdd', 'vdd', 'nandp') }}
{{ dev('M13', 'xqb', 'outp', 'vss', 'vss', 'nandn') }}
{{ dev('M14', 'qb', 'outp', 'vdd', 'vdd', 'nandp') }}
{{ dev('M17', 'q', 'qb', 'xq', 'vss', 'keepn') }}
{{ dev('M18', 'q', 'qb', 'vdd', 'vdd', 'keepp') }}
{{ dev('M19', 'qb', 'q', 'xqb', 'vss', 'keepn') }}
{{ dev('M20', 'qb', 'q', 'vdd', 'vdd', 'keepp') }}
{% if 'nandq' in sz.devices %}
* direct PMOS pull-downs: outp falling pulls q down at once (source q, drain vss; outn: qb), so
* both edges of q are one stage from outp/outn; q = 0 gives M30 no channel, q = 1 a saturated
* one: at half the pull-up's width they also balance M12's state-dependent load on outn
{{ dev('M29', 'vss', 'outn', 'qb', 'vdd', 'nandq') }}
{{ dev('M30', 'vss', 'outp', 'q', 'vdd', 'nandq') }}
{% endif %}
{% if 'nandd' in sz.devices %}
* state balance: the pull-up M12 loads outn with its saturated channel when q = 0 and its
* linear one when q = 1; M25 (gate outn, source = drain = qb) adds a channel on outn only when
* qb is high (q = 0). At a third of M12's width the two held states load outn alike (the
* decision memory of the direct drive, 0.6-0.9 mV without it on the schematic).
{{ dev('M25', 'qb', 'outn', 'qb', 'vdd', 'nandd') }}
{{ dev('M26', 'q', 'outp', 'q', 'vdd', 'nandd') }}
{% endif %}
{% else %}
* identical inverter buffers: each StrongARM output sees the same load whatever the latch state
{{ dev('M11', 'sn', 'outn', 'vss', 'vss', 'bufn') }}
{{ dev('M12', 'sn', 'outn', 'vdd', 'vdd', 'bufp') }}
{{ dev('M13', 'sp', 'outp', 'vss', 'vss', 'bufn') }}
{{ dev('M14', 'sp', 'outp', 'vdd', 'vdd', 'bufp') }}
* SR latch: sn pulls qb down, sp pulls q down; a cross-coupled inverter pair holds the state
{{ dev('M15', 'qb', 'sn', 'vss', 'vss', 'pdn') }}
{{ dev('M16', 'q', 'sp', 'vss', 'vss', 'pdn') }}
{% set kf = 'keepf' in sz.devices %}
{{ dev('M17', 'q', 'qb', 'xq' if kf else 'vss', 'vss', 'keepn') }}
{{ dev('M18', 'q', 'qb', 'vdd', 'vdd', 'keepp') }}
{{ dev('M19', 'qb', 'q', 'xqb' if kf else 'vss', 'vss', 'keepn') }}
{{ dev('M20', 'qb', 'q', 'vdd', 'vdd', 'keepp') }}
{% if kf %}
* keeper feet: outn falling opens the keeper NMOS under q (outp: under qb), so the direct
* pull-up does not fight it; gate at the rail, drain at 0 in both held states
{{ dev('M27', 'xq', 'outn', 'vss', 'vss', 'keepf') }}
{{ dev('M28', 'xqb', 'outp', 'vss', 'vss', 'keepf') }}
{% endif %}
{% endif %}
{% if 'pushp' in sz.devices %}
* direct pull-ups: outn falling pulls q up at once (outp: qb), in parallel with the keepers;
* the buffers and pull-downs still drive the opposite output low
{{ dev('M21', 'q', 'outn', 'vdd', 'vdd', 'pushp') }}
{{ dev('M22', 'qb', 'outp', 'vdd', 'vdd', 'pushp') }}
{% if 'nandd' in sz.devices %}
* state balance of the direct pull-ups (as M25/M26 of the NAND stage)
{{ dev('M25', 'qb', 'outn', 'qb', 'vdd', 'nandd') }}
{{ dev('M26', 'q', 'outp', 'q', 'vdd', 'nandd') }}
{% endif %}
{% endif %}
* layout dummies (shuntpeak/blocks/comparator/layout.py): one finger at each end of every
* matched array, gate and outer diffusion on the rail, inner diffusion shared with the array's
* end column; finger width and length of the array they end. Listed last so that the
* mismatch draws of M0..M20 for a given seed are those of the netlist without them.
{{ dummy('MD1', 'tail', 'vss', 'inpair', 4) }}
{% if sz.devices.latn.ng % 2 %}
{{ dummy('MD2', 'dip', 'vss', 'latn', 1) }}
{{ dummy('MD3', 'din', 'vss', 'latn', 1) }}
{{ dummy('MD4', 'outn', 'vss', 'latn', 1) }}
{{ dummy('MD5', 'outp', 'vss', 'latn', 1) }}
{% else %}
* (an even finger count of the latch NMOS puts its source, dip/din, on both end columns)
{{ dummy('MD2', 'dip', 'vss', 'latn', 2) }}
{{ dummy('MD3', 'din', 'vss', 'latn', 2) }}
{% endif %}
* The dummies at the ends of the PMOS latch and reset rows have every terminal on vdd: they
* carry no current and no signal, and the kit's LVS extraction drops such shorted devices, so
* they are not listed.
.ends sacomp
