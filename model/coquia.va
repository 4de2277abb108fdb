// Coquia behavioural model: a transconductance section into a transresistance
// section, each with two poles, input noise, pad capacitance, a common-mode path set
// by the CMRR, output common mode at VCM, and the I and Q demodulator
`include "disciplines.vams"
`include "constants.vams"

module coquia(VDD, VSS, INP_PAD, INN_PAD, VCM, OUTP, OUTN, LO_I, LO_Q, IOUTP, IOUTN, QOUTP, QOUTN);
  inout VDD, VSS, INP_PAD, INN_PAD, VCM, OUTP, OUTN, LO_I, LO_Q, IOUTP, IOUTN, QOUTP, QOUTN;
  electrical VDD, VSS, INP_PAD, INN_PAD, VCM, OUTP, OUTN, LO_I, LO_Q, IOUTP, IOUTN, QOUTP, QOUTN;
  electrical noise_in, gm_rate, gm_out, rt_rate, rt_out;
  electrical shifted_i, shifted_q, filtered_i, filtered_q;

  parameter real gm = 1.94e-3 from (0:inf);        // input stage: replica current into the virtual grounds per volt on the pads (S)
  parameter real f_gm = 12e6 from (0:inf);         // natural frequency of the input stage's two poles (Hz)
  parameter real q_gm = 0.66 from (0:inf);         // quality factor of the input stage's two poles
  parameter real rt = 25.8e3 from (0:inf);         // output stage: output voltage per current into the virtual grounds (ohm)
  parameter real f_rt = 11e6 from (0:inf);         // natural frequency of the output stage's two poles (Hz)
  parameter real q_rt = 0.25 from (0:inf);         // quality factor of the output stage's two poles, 0.5 or less for real ones
  parameter real cmrr_db = 80.0;                   // differential over common-mode gain (dB)
  parameter real vn_white = 10e-9 from [0:inf);    // input-referred white noise density (V/rtHz)
  parameter real f_corner = 40e3 from [0:inf);     // flicker corner of the input noise (Hz)
  parameter real cin_cm_p = 0.5e-12 from [0:inf);  // INP_PAD capacitance to a common-mode swing (F)
  parameter real cin_cm_n = 0.5e-12 from [0:inf);  // INN_PAD capacitance to a common-mode swing (F)
  parameter real cin_dm_p = 0.4e-12 from [0:inf);  // INP_PAD capacitance to a differential swing, per volt on the pad (F)
  parameter real cin_dm_n = 1.7e-12 from [0:inf);  // INN_PAD capacitance to a differential swing, per volt on the pad (F)
  parameter real out_cm_offset = 0.0;              // output common mode less VCM (V)
  parameter real r_out = 100.0 from (0:inf);       // output resistance of each side (ohm)
  parameter real idd = 0.78e-3 from [0:inf);       // supply current (A)
  parameter real conversion_i = 1.0 from (0:inf);  // I channel: averaged output over (2/pi) times the output tone's amplitude
  parameter real conversion_q = 1.0 from (0:inf);  // the same for the Q channel
  parameter real delay_i = 0.0;                    // I channel's delay of the output tone against its LO, negative for a lead (s)
  parameter real delay_q = 0.0;                    // the same for the Q channel (s)
  parameter real f_demod = 200e3 from (0:inf);     // corner of each channel's low-pass (Hz)
  parameter real lo_width = 30e-3 from (0:inf);    // LO swing from half the supply that takes its sign to tanh(1), 0.76 (V)

  real omega_gm, omega_rt, cm_gain, v_diff, v_common, v_pads;
  real lo_threshold, sign_i, sign_q, lag_i, lead_i, lag_q, lead_q, product_i, product_q;

  analog begin
    omega_gm = `M_TWO_PI * f_gm;
    omega_rt = `M_TWO_PI * f_rt;
    cm_gain = pow(10.0, -cmrr_db / 20.0);

    // input noise on a 1 ohm node, in volts
    I(noise_in) <+ V(noise_in);
    I(noise_in) <+ white_noise(vn_white * vn_white, "white");
    I(noise_in) <+ flicker_noise(vn_white * vn_white * f_corner, 1.0, "flicker");

    // pads, each charged by its own share of both swings
    v_pads = (V(INP_PAD, VSS) + V(INN_PAD, VSS)) / 2.0;
    I(INP_PAD, VSS) <+ ddt(cin_cm_p * v_pads + cin_dm_p * V(INP_PAD, INN_PAD) / 2.0);
    I(INN_PAD, VSS) <+ ddt(cin_cm_n * v_pads - cin_dm_n * V(INP_PAD, INN_PAD) / 2.0);

    v_diff = V(INP_PAD, INN_PAD) + V(noise_in);
    v_common = (V(INP_PAD, VCM) + V(INN_PAD, VCM)) / 2.0;

    // Each section is two poles on unit conductances, the rate node carrying the
    // output's derivative over omega. gm_out holds the replica current over gm in
    // volts, to keep the node near the input's scale and clear of vntol.
    I(gm_out) <+ ddt(V(gm_out)) / omega_gm - V(gm_rate);
    I(gm_rate) <+ ddt(V(gm_rate)) / omega_gm + V(gm_rate) / q_gm + V(gm_out) - (v_diff + cm_gain * v_common);

    // transresistance section
    I(rt_out) <+ ddt(V(rt_out)) / omega_rt - V(rt_rate);
    I(rt_rate) <+ ddt(V(rt_rate)) / omega_rt + V(rt_rate) / q_rt + V(rt_out) - gm * rt * V(gm_out);

    // outputs
    I(OUTP, VSS) <+ (V(OUTP, VCM) - out_cm_offset - V(rt_out) / 2.0) / r_out;
    I(OUTN, VSS) <+ (V(OUTN, VCM) - out_cm_offset + V(rt_out) / 2.0) / r_out;

    // LO signs, smooth so that the simulator needs no crossing events
    lo_threshold = V(VDD, VSS) / 2.0;
    sign_i = tanh((V(LO_I, VSS) - lo_threshold) / lo_width);
    sign_q = tanh((V(LO_Q, VSS) - lo_threshold) / lo_width);

    // Each channel's phase error is a first-order section on the output tone: a
    // lag of delay for a positive delay, a lead for a negative one.
    lag_i = max(delay_i, 0.0);
    lead_i = max(-delay_i, 0.0);
    lag_q = max(delay_q, 0.0);
    lead_q = max(-delay_q, 0.0);
    I(shifted_i) <+ V(shifted_i) + lag_i * ddt(V(shifted_i)) - V(OUTP, OUTN);
    I(shifted_q) <+ V(shifted_q) + lag_q * ddt(V(shifted_q)) - V(OUTP, OUTN);

    // products and low-pass
    product_i = conversion_i * sign_i * (V(shifted_i) + lead_i * ddt(V(shifted_i)));
    product_q = conversion_q * sign_q * (V(shifted_q) + lead_q * ddt(V(shifted_q)));
    I(filtered_i) <+ V(filtered_i) + ddt(V(filtered_i)) / (`M_TWO_PI * f_demod) - product_i;
    I(filtered_q) <+ V(filtered_q) + ddt(V(filtered_q)) / (`M_TWO_PI * f_demod) - product_q;

    // demodulator outputs
    I(IOUTP, VSS) <+ (V(IOUTP, VCM) - V(filtered_i) / 2.0) / r_out;
    I(IOUTN, VSS) <+ (V(IOUTN, VCM) + V(filtered_i) / 2.0) / r_out;
    I(QOUTP, VSS) <+ (V(QOUTP, VCM) - V(filtered_q) / 2.0) / r_out;
    I(QOUTN, VSS) <+ (V(QOUTN, VCM) + V(filtered_q) / 2.0) / r_out;

    I(VDD, VSS) <+ idd;
  end
endmodule
