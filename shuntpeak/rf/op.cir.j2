* Operating point of {{ dut_name }}, corner {{ corner.name }}: node voltages and small-signal device parameters
{{ libs }}
{{ dut }}
Vdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref | sp }}
XDUT in out vdd 0 iref {{ dut_name }}
Rsrc in 0 50
Rl out 0 50
.control
set num_threads=1
op
{% for n in nodes %}
print v(xdut.{{ n }}) > {{ out }}/v_{{ n }}.txt
{% endfor %}
{% for d in devices %}
{% for p in params %}
let {{ d }}_{{ p }} = @n.xdut.x{{ d }}.nsg13_lv_nmos[{{ p }}]
{% endfor %}
print {% for p in params %}{{ d }}_{{ p }} {% endfor %} > {{ out }}/dev_{{ d }}.txt
{% endfor %}
.endc
.end
