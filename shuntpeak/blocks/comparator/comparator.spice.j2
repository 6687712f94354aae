* StrongARM comparator: inverter buffers into an SR latch (pull-downs + cross-coupled inverters), shuntpeak issue 4
* Ports: inp inn clk q qb outp outn vdd vss
*   clk low  : reset, outp/outn and the input-pair drains dip/din precharged to vdd
*   clk high : evaluate; inp > inn pulls outn low -> sn high -> q = 1
*   sn/sp are inverter buffers (identical loads on outp/outn whatever the latch holds);
*   q/qb hold the decision from one evaluation to the next (full clock period).
{% macro dev(name, d, g, s, b, key, extra='') -%}
{% set p = sz.devices[key] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ 'nmos' if p.type == 'n' else 'pmos' }} w={{ (p.w * (fault_scale[name] if name in fault_scale else 1.0)) | sp }}u l={{ p.l | sp }}u ng={{ p.ng }}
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
* identical inverter buffers: each StrongARM output sees the same load whatever the latch state
{{ dev('M11', 'sn', 'outn', 'vss', 'vss', 'bufn') }}
{{ dev('M12', 'sn', 'outn', 'vdd', 'vdd', 'bufp') }}
{{ dev('M13', 'sp', 'outp', 'vss', 'vss', 'bufn') }}
{{ dev('M14', 'sp', 'outp', 'vdd', 'vdd', 'bufp') }}
* SR latch: sn pulls qb down, sp pulls q down; a cross-coupled inverter pair holds the state
{{ dev('M15', 'qb', 'sn', 'vss', 'vss', 'pdn') }}
{{ dev('M16', 'q', 'sp', 'vss', 'vss', 'pdn') }}
{{ dev('M17', 'q', 'qb', 'vss', 'vss', 'keepn') }}
{{ dev('M18', 'q', 'qb', 'vdd', 'vdd', 'keepp') }}
{{ dev('M19', 'qb', 'q', 'vss', 'vss', 'keepn') }}
{{ dev('M20', 'qb', 'q', 'vdd', 'vdd', 'keepp') }}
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
