* S-parameters and sp noise figure of {{ dut_name }}, corner {{ corner.name }}
{{ libs }}
{{ dut }}
Vdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref | sp }}
XDUT in out vdd 0 iref {{ dut_name }}
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
op
let idd = -i(Vdd)
wrdata {{ out }}/op.txt idd
sp lin {{ npts }} 0.1e9 30e9 1
wrdata {{ out }}/sp.txt S_1_1 S_2_1 S_1_2 S_2_2
wrdata {{ out }}/nf.txt NF
.endc
.end
