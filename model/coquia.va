// Coquia behavioural model: a transconductance section into a transresistance
// section, each with two poles, input noise, pad capacitance, a common-mode path set
// by the CMRR, output common mode at VCM
`include "disciplines.vams"
`include "constants.vams"

module coquia(VDD, VSS, INP_PAD, INN_PAD, VCM, OUTP, OUTN);
  inout VDD, VSS, INP_PAD, INN_PAD, VCM, OUTP, OUTN;
  electrical VDD, VSS, INP_PAD, INN_PAD, VCM, OUTP, OUTN;
  electrical noise_in, gm_rate, gm_out, rt_rate, rt_out;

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

  real omega_gm, omega_rt, cm_gain, v_diff, v_common, v_pads;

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

    I(VDD, VSS) <+ idd;
  end
endmodule
