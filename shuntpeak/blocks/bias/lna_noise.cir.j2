* The LNA's noise deck (copy of shuntpeak/rf/noise.cir.j2) with its iref fed either by the ideal
* source of that deck or by the bias cell's transistor-level netlist: {{ dut_name }}, corner {{ corner.name }}, iref from {{ 'the bias cell' if bias else 'an ideal source' }}
{{ libs }}
{{ dut }}
{% if bias %}
{{ bias }}
{% endif %}
Vdd vdd 0 {{ vdd }}
{% if bias %}
XBIAS vdd 0 ibias {{ bias_name }}
Vib ibias iref 0
{% else %}
Iref vdd iref {{ iref | sp }}
{% endif %}
Vs src 0 dc 0 ac 1
Rs src in 50
XDUT in out vdd 0 iref {{ dut_name }}
Rl out 0 50 noisy=0
.control
set num_threads=1
op
print v(iref) i(Vdd){{ ' i(Vib)' if bias else '' }}
noise v(out) Vs lin {{ nf_pts }} 3.1e9 10.6e9
setplot previous
wrdata {{ out }}/inoise.txt inoise_spectrum
.endc
.end
