* shuntpeak LNA, 3.1-10.6 GHz: resistive double-feedback CS cascode (Khavari et al., Fig. 4)
* generated from shuntpeak/blocks/lna/lna.cir.j2 and {{ sizing_file }}; every value traces to the sizing.
* MOS devices are written one finger per instance (m = fingers) so that the kit's rfmode=1
* gate resistance (one-side contacted finger) divides by the finger count as in the layout.
* cap_cmim nodes are (TopMetal1 top plate, Metal5 bottom plate): the bottom plate's parasitic
* to the substrate sits on the low-impedance side (in, n_f2, n_c3, n_l4), off the gate nodes.
* pins: in (50 ohm RF in) out (50 ohm RF out) vdd gnd iref (reference current from the bias cell, sunk into the block)
* the kit's diode models (dantenna: the same in every section of cornerDIO.lib, whose sections
* change only the Schottky diode's parameters)
.lib '{{ models }}/cornerDIO.lib' dio_tt
{% for sp in spirals %}
{{ sp.subckt() }}
{% endfor %}

.subckt lna in out vdd gnd iref
* --- bias: iref into the diode Mb; its gate voltage biases M1 (Rb1), M3 (Rb3) and Mc ---
XMb  iref iref gnd gnd sg13_lv_nmos w={{ m.Mb.wf }}u l={{ m.Mb.l }}u ng=1 m={{ m.Mb.ng }}{{ rf }}
* --- input: DC block, series Lg, M1 gate; Rb1 carries the bias ---
XCc1 n_cc in cap_cmim w={{ c.Cc1.w }}u l={{ c.Cc1.l }}u
XLg  n_cc g1 gnd {{ L.Lg.subckt_name }}
XRb1 iref g1 gnd rppd w={{ r.Rb1.w }}u l={{ r.Rb1.l }}u
* antenna protection of M1's gates: the Lg winding (TopMetal2, ~5000 um2) on 16.6 um2 of gate
* exceeds Ant.b without it (docs/lna_layout.md)
XDa_g1 gnd g1 dantenna w={{ dio.w }}u l={{ dio.l }}u
* --- cascode M1-M2 with the pi-section Lds ---
XM1  d1 g1 gnd gnd sg13_lv_nmos w={{ m.M1.wf }}u l={{ m.M1.l }}u ng=1 m={{ m.M1.ng }}{{ rf }}
XLds d1 s2 gnd {{ L.Lds.subckt_name }}
XM2  d2 vdd s2 gnd sg13_lv_nmos w={{ m.M2.wf }}u l={{ m.M2.l }}u ng=1 m={{ m.M2.ng }}{{ rf }}
* --- shunt peaking Rd1 + L1 ---
XL1  vdd n_l1 gnd {{ L.L1.subckt_name }}
XRd1 n_l1 d2 gnd rppd w={{ r.Rd1.w }}u l={{ r.Rd1.l }}u
* --- double feedback: RF1, and RF2 in series with CF2, from the cascode output to the M1 gate.
*     CF1 blocks DC in RF1 (its reactance is small against RF1 in band): M1's gate takes its DC
*     only from the iref diode (Rb1), so M1 mirrors the constant-gm reference, and the cascode
*     output d2 sits at VDD - I1*Rd1, above M1's gate, which gives M2 its V_DS headroom ---
XRF1 d2 n_f1 gnd rppd w={{ r.RF1.w }}u l={{ r.RF1.l }}u
XCF1 g1 n_f1 cap_cmim w={{ c.CF1.w }}u l={{ c.CF1.l }}u
XRF2 d2 n_f2 gnd rppd w={{ r.RF2.w }}u l={{ r.RF2.l }}u
XCF2 g1 n_f2 cap_cmim w={{ c.CF2.w }}u l={{ c.CF2.l }}u
* --- T-section series peaking L2/L3 into the gain stage M3 ---
XL2  d2 t1 gnd {{ L.L2.subckt_name }}
XL3  t1 n_c3 gnd {{ L.L3.subckt_name }}
* DC block and mirror bias for M3 (Rb3 from the iref diode): its current follows iref, not VD2
XCc3 g3 n_c3 cap_cmim w={{ c.Cc3.w }}u l={{ c.Cc3.l }}u
XRb3 iref g3 gnd rppd w={{ r.Rb3.w }}u l={{ r.Rb3.l }}u
XM3  d3 g3 gnd gnd sg13_lv_nmos w={{ m.M3.wf }}u l={{ m.M3.l }}u ng=1 m={{ m.M3.ng }}{{ rf }}
XRd2 vdd d3 gnd rppd w={{ r.Rd2.w }}u l={{ r.Rd2.l }}u
* --- series peaking L4 and Cc2 into the source follower M4; Rb2 biases its gate ---
XL4  d3 n_l4 gnd {{ L.L4.subckt_name }}
XCc2 g4 n_l4 cap_cmim w={{ c.Cc2.w }}u l={{ c.Cc2.l }}u
XRb2 vdd g4 gnd rppd w={{ r.Rb2.w }}u l={{ r.Rb2.l }}u
XM4  vdd g4 s4 gnd sg13_lv_nmos w={{ m.M4.wf }}u l={{ m.M4.l }}u ng=1 m={{ m.M4.ng }}{{ rf }}
* --- buffer bias: Rb5 from vdd feeds the diode Mb5 of the buffer's current source (M5 mirrors it,
*     both at L = {{ m.M5.l }} um). A resistor-set current ((VDD - V_GS)/Rb5, ~1/R) rather than a
*     copy of iref: the constant-gm reference's current goes as 1/(mu*R^2), 1.5x from the wcs to
*     the bcs resistor corner at 85 C, and the buffer needs its current (gm4 against the 50 ohm
*     load, S22) at the low end of that range; the 1/R current spends less at the high end ---
XRb5 vdd vb5 gnd rppd w={{ r.Rb5.w }}u l={{ r.Rb5.l }}u
XMb5 vb5 vb5 gnd gnd sg13_lv_nmos w={{ m.Mb5.wf }}u l={{ m.Mb5.l }}u ng=1 m={{ m.Mb5.ng }}
* --- one-transistor bias M5 of the source follower (mirror of Mb5) ---
XM5  s4 vb5 gnd gnd sg13_lv_nmos w={{ m.M5.wf }}u l={{ m.M5.l }}u ng=1 m={{ m.M5.ng }}{{ rf }}
* --- output DC block ---
XCo  s4 out cap_cmim w={{ c.Co.w }}u l={{ c.Co.l }}u
* --- supply decoupling: {{ ndec }} MIM plates (the kit allows at most 5625 um2 per plate),
*     {{ "%.1f" % (cdec_total * 1e12) }} pF in all ({{ "%.1f" % (f_dec / 1e9) }} GHz with 0.2 nH of vdd trunk)
{% for i in range(ndec) %}XCdec{{ i + 1 }} vdd gnd cap_cmim w={{ c.Cdec.w }}u l={{ c.Cdec.l }}u
{% endfor %}.ends lna
