* Two-tone test of {{ dut_name }} at {{ f1/1e9 }}/{{ f2/1e9 }} GHz, corner {{ corner.name }}
{{ libs }}
{{ dut }}
Vdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref | sp }}
Vs src 0 dc 0 sin(0 {{ amp | sp }} {{ f1 | sp }}) 
Vs2 src2 src dc 0 sin(0 {{ amp | sp }} {{ f2 | sp }})
Rs src2 in 50
XDUT in out vdd 0 iref {{ dut_name }}
Rl out 0 50
.control
set num_threads=1
tran {{ tstep | sp }} {{ tstop | sp }} 0 {{ tstep | sp }}
linearize v(out)
wrdata {{ out }}/out.txt v(out)
.endc
.end
