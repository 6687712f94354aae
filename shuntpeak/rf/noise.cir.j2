* Noise (.noise, 50 ohm source, noiseless 50 ohm load) and internal ac transfer of {{ dut_name }}, corner {{ corner.name }}
{{ libs }}
{{ dut }}
Vdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref | sp }}
Vs src 0 dc 0 ac 1
Rs src in 50
XDUT in out vdd 0 iref {{ dut_name }}
Rl out 0 50 noisy=0
.control
set num_threads=1
{% if probes %}
ac lin 191 1e9 20e9
wrdata {{ out }}/ac.txt v(in) v(out){% for p in probes %} v(xdut.{{ p }}){% endfor %}

{% endif %}
noise v(out) Vs lin {{ nf_pts }} 3.1e9 10.6e9
setplot noise1
wrdata {{ out }}/inoise.txt inoise_spectrum
.endc
.end
