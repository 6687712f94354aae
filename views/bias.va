// shuntpeak bias cell: behavioural model (views/bias.va), written by
// `python -m shuntpeak.views veriloga bias` from the transistor-level cell at tt
// (fit: -40 °C, 27 °C, 85 °C at 1.2 V; 1.14 V, 1.26 V at 27 °C).
// i(T, V) = i0 (1 + a1 dT + a2 dT^2)(1 + s (V(vdd, gnd) - 1.2)) tanh(V(vdd, out) / v_knee)
`include "disciplines.vams"

module bias_va(vdd, gnd, ilna, isq, iint);
  inout vdd, gnd, ilna, isq, iint;
  electrical vdd, gnd, ilna, isq, iint;
  parameter real v_knee = 0.1;
  parameter real ilna_i0 = 1.022829e-04;
  parameter real ilna_a1 = 1.862520e-03;
  parameter real ilna_a2 = 1.056644e-06;
  parameter real ilna_s = 1.193504e-01;
  parameter real isq_i0 = 5.149471e-05;
  parameter real isq_a1 = 1.855325e-03;
  parameter real isq_a2 = 1.099896e-06;
  parameter real isq_s = 1.053312e-01;
  parameter real iint_i0 = 5.174470e-05;
  parameter real iint_a1 = 1.842074e-03;
  parameter real iint_a2 = 1.113416e-06;
  parameter real iint_s = 9.782000e-02;
  parameter real iq_i0 = 6.212020e-05;
  parameter real iq_a1 = 1.815802e-03;
  parameter real iq_a2 = 1.121276e-06;
  parameter real iq_s = 1.023419e-01;
  real dt, vs;
  analog begin
    dt = $temperature - 300.15;
    vs = V(vdd, gnd) - 1.2;
    I(vdd, ilna) <+ ilna_i0 * (1 + ilna_a1 * dt + ilna_a2 * dt * dt) * (1 + ilna_s * vs) * tanh(V(vdd, ilna) / v_knee);
    I(vdd, isq) <+ isq_i0 * (1 + isq_a1 * dt + isq_a2 * dt * dt) * (1 + isq_s * vs) * tanh(V(vdd, isq) / v_knee);
    I(vdd, iint) <+ iint_i0 * (1 + iint_a1 * dt + iint_a2 * dt * dt) * (1 + iint_s * vs) * tanh(V(vdd, iint) / v_knee);
    I(vdd, gnd) <+ iq_i0 * (1 + iq_a1 * dt + iq_a2 * dt * dt) * (1 + iq_s * vs) * tanh(V(vdd, gnd) / v_knee);
  end
endmodule
