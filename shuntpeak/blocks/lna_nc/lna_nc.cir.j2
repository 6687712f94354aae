* shuntpeak comparison LNA (issue 2): common-gate T-match input, current reuse, noise cancelling
* after Zhao et al. (Figs. 1-4), sized on IHP SG13G2 at 1.2 V.
* generated from shuntpeak/blocks/lna_nc/lna_nc.cir.j2 and {{ sizing_file }}
* pins: in, out (50 ohm RF, both DC-blocked on chip), vdd, gnd,
*       iref (reference current sunk into the block: diode-connected NMOS Mb0)
{% for sp in spirals %}
{{ sp.subckt() }}
{% endfor %}

.subckt lna_nc in out vdd gnd iref
* ---------------- bias, all from iref ----------------
* Mb0: iref diode; Mb4 -> vb4 (M4 gate), M6 (buffer sink) mirror it directly
XMb0 iref iref gnd gnd sg13_lv_nmos w={{ m.Mb0.wf }}u l={{ m.Mb0.l }}u ng=1 m={{ m.Mb0.m }}
XCbr iref gnd cap_cmim w={{ c.Cbr.w }}u l={{ c.Cbr.l }}u
* PMOS mirror: Mn1 sinks from the PMOS diode Mp0; Mp1 feeds the M1 replica Mr1 + Rr1 (= N x Rs)
XMn1 pbias iref gnd gnd sg13_lv_nmos w={{ m.Mn1.wf }}u l={{ m.Mn1.l }}u ng=1 m={{ m.Mn1.m }}
XMp0 pbias pbias vdd vdd sg13_lv_pmos w={{ m.Mp0.wf }}u l={{ m.Mp0.l }}u ng=1 m={{ m.Mp0.m }}
XMp1 vb1 pbias vdd vdd sg13_lv_pmos w={{ m.Mp1.wf }}u l={{ m.Mp1.l }}u ng=1 m={{ m.Mp1.m }}
XMr1 vb1 vb1 nr1 gnd sg13_lv_nmos w={{ m.Mr1.wf }}u l={{ m.Mr1.l }}u ng=1 m={{ m.Mr1.m }}
XRr1 nr1 gnd gnd {{ r.Rr1.kind }} w={{ r.Rr1.w }}u l={{ r.Rr1.l }}u
* M1 gate: vb1 through Rb1, held at AC ground by Cb1 (common gate)
XRb1 vb1 g1 gnd {{ r.Rb1.kind }} w={{ r.Rb1.w }}u l={{ r.Rb1.l }}u
XCb1 g1 gnd cap_cmim w={{ c.Cb1.w }}u l={{ c.Cb1.l }}u
* ---------------- input: DC block and T-match (L1 series; Ls-Rs shunt) ----------------
XCin in n_in cap_cmim w={{ c.Cin.w }}u l={{ c.Cin.l }}u
XL1  n_in nb gnd {{ L.L1.subckt_name }}
XLs  nb n_ls gnd {{ L.Ls.subckt_name }}
XRs  n_ls gnd gnd {{ r.Rs.kind }} w={{ r.Rs.w }}u l={{ r.Rs.l }}u
* ---------------- M1 common gate (node B = nb, node A = na) ----------------
XM1  na g1 nb gnd sg13_lv_nmos w={{ m.M1.wf }}u l={{ m.M1.l }}u ng=1 m={{ m.M1.m }}{{ rf }}
* M1 load: R1 + La (shunt peaking) to node D, the source of M2 (AC ground by Cd)
XR1  na n_r1 gnd {{ r.R1.kind }} w={{ r.R1.w }}u l={{ r.R1.l }}u
XLa  n_r1 nd gnd {{ L.La.subckt_name }}
XCd  nd gnd cap_cmim w={{ c.Cd.w }}u l={{ c.Cd.l }}u
* ---------------- M2 common source, current reused with M1 ----------------
* A -> Lg -> Cg (series resonance) -> M2 gate; gate DC from node G through Rf2
XLg  na n_lg gnd {{ L.Lg.subckt_name }}
XCg  n_lg g2 cap_cmim w={{ c.Cg.w }}u l={{ c.Cg.l }}u
XRf2 ng g2 gnd {{ r.Rf2.kind }} w={{ r.Rf2.w }}u l={{ r.Rf2.l }}u
XM2  ng g2 nd gnd sg13_lv_nmos w={{ m.M2.wf }}u l={{ m.M2.l }}u ng=1 m={{ m.M2.m }}{{ rf }}
* ---------------- noise-cancelling path: B -> M4 (CS) -> M3 (cascode) -> G ----------------
XCc4 nb g4 cap_cmim w={{ c.Cc4.w }}u l={{ c.Cc4.l }}u
XRb4 iref g4 gnd {{ r.Rb4.kind }} w={{ r.Rb4.w }}u l={{ r.Rb4.l }}u
XM4  nc g4 gnd gnd sg13_lv_nmos w={{ m.M4.wf }}u l={{ m.M4.l }}u ng=1 m={{ m.M4.m }}{{ rf }}
XM3  ng vdd nc gnd sg13_lv_nmos w={{ m.M3.wf }}u l={{ m.M3.l }}u ng=1 m={{ m.M3.m }}{{ rf }}
* ---------------- summing node G: LL parallel RL to vdd ----------------
XLL  vdd ng gnd {{ L.LL.subckt_name }}
XRL  vdd ng gnd {{ r.RL.kind }} w={{ r.RL.w }}u l={{ r.RL.l }}u
{% if buffer == "cs" %}
* ---------------- output buffer: common source M5 (gate AC-coupled from G, biased as a mirror of Mb0),
* ---------------- drain load Ro + Lo to vdd sets the 50 ohm output match
{% if "Lp" in L %}
* series peaking Lp: splits the drain capacitance at G from the M5 gate capacitance (pi section)
XLp  ng n_p gnd {{ L.Lp.subckt_name }}
XCc5 n_p g5 cap_cmim w={{ c.Cc5.w }}u l={{ c.Cc5.l }}u
{% else %}
XCc5 ng g5 cap_cmim w={{ c.Cc5.w }}u l={{ c.Cc5.l }}u
{% endif %}
XRb5 iref g5 gnd {{ r.Rb5.kind }} w={{ r.Rb5.w }}u l={{ r.Rb5.l }}u
XM5  n_o g5 gnd gnd sg13_lv_nmos w={{ m.M5.wf }}u l={{ m.M5.l }}u ng=1 m={{ m.M5.m }}{{ rf }}
XRo  vdd n_ro gnd {{ r.Ro.kind }} w={{ r.Ro.w }}u l={{ r.Ro.l }}u
XLo  n_ro n_o gnd {{ L.Lo.subckt_name }}
{% else %}
* ---------------- output buffer: source follower M5, sink M6 (mirror of Mb0) ----------------
XM5  vdd ng n_o gnd sg13_lv_nmos w={{ m.M5.wf }}u l={{ m.M5.l }}u ng=1 m={{ m.M5.m }}{{ rf }}
XM6  n_o iref gnd gnd sg13_lv_nmos w={{ m.M6.wf }}u l={{ m.M6.l }}u ng=1 m={{ m.M6.m }}
{% endif %}
XCo  n_o out cap_cmim w={{ c.Co.w }}u l={{ c.Co.l }}u
.ends lna_nc
