Design review
=============

The plan of Coquia was reviewed before any design work by reviewers who had no part
in it, working concrete cases by hand at the worst corner. A second reading of the
revised plan added the last two rows. Each row gives the failing case, how serious
it was, what the design does about it and which run shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With L = 1 um the input loop gain T is 9 to 20, so G = 2·(R2/R1)·T/(1+T) falls to 45 to 48 V/V and lower at ff_hot.
     - serious
     - Mi at L = 2 um and Md at L = 4 um for T of at least 25, and R2 of 26 R units to centre the gain.
     - ac bench (gain_10k) at every corner; stability bench prints t_input_10k.
   * - 2
     - The replicas drain into VG (about VDD/2) while Ms drains into S, which moves the replica ratio by up to 8.5% over corners.
     - serious
     - Each replica is cascoded by a PMOS of the Mi unit with its gate at VCM, so its drain sits at S.
     - ac bench prints replica_drain_mv next to the gain.
   * - 3
     - At ss_cold with 0.45 V on the gates, Ms keeps only 0.13 to 0.19 V against its knee and leaves saturation on the CM tone's peak.
     - serious
     - Mi at gm/ID 20 to 22 and Ms, M5 and M6 at about 15, which leaves about 40 mV.
     - ac bench prints ms_margin_mv (Vsd(Ms) − 2·ID/gm) at every corner; the input CM sweep at ss_cold is among the crossings, not run yet.
   * - 4
     - VG follows the output CM plus R2 times the replica-minus-sink error and falls out of an NMOS-input op-amp's range at ss_cold.
     - serious
     - Sinks biased from a tracking branch on O1 and O2, output CM and VG at VCM, PMOS-input op-amp.
     - ac bench prints vg_cm and out_cm at every corner.
   * - 5
     - Each O node carried five units of gate, so the input loop crossed over above its O-node pole with a phase margin near zero.
     - serious
     - Dominant pole at D2 with the same capacitance on D1, crossover of 5 to 10 MHz, Ms the same unit as M5.
     - stability bench (pm_input_deg) at every corner.
   * - 6
     - With every loop device at L = 1 um the kit's flicker noise alone gives 26.6 nV/rtHz at 100 kHz.
     - serious
     - L = 2 um for Mi and 4 um for Md, CN and the sinks.
     - noise bench (vn_100k) at every corner.
   * - 7
     - Ms's output conductance turns the 50 mV CM tone into a CM current that Md mismatch converts to about 14 uV at the input on the worst of 30 samples.
     - serious
     - Md of about 70 um², Ms kept saturated, the term in the CMRR budget.
     - cmrr bench on 30 fixed-seed samples at tt; the same samples at ss_cold are among the crossings, not run yet.
   * - 8
     - TEST moved on a TCK edge lets the synchroniser resolve either way, so half the parts sit in GAP when the tester expects TONE.
     - serious
     - TEST may change only while TCK is low and at least half a period before the next rising edge, which the datasheet states.
     - sequencer bench with TEST before, on and after an edge, not built yet (listed in signoff/pending).
   * - 9
     - Error currents at D2 were referred through 1/gmi alone, which understates Md's noise and offset.
     - moderate
     - Noise, offset and CMRR budgets refer them through 1/gmi + R1/2.
     - noise bench, and the input offset printed by the system and cmrr benches.
   * - 10
     - A 3-sigma untrimmed offset left no output swing for the 0.16 V signal at 1.08 V.
     - moderate
     - Each output is budgeted at 0.40 ± 0.21 V inside the op-amp's range, and Md has more area.
     - thd bench at every corner; the THD run on mismatch samples at ss_cold is among the crossings, not run yet.
   * - 11
     - The stock flow's remove_buffers strips a break-before-make delay chain, so pad and test switches overlap when TEST falls.
     - moderate
     - Break-before-make is an interlock between the switch drivers, in transistors inside cfia_testnet.
     - system bench prints min_gate_gap_ns over every transition.
   * - 12
     - Nominal devices are symmetric, so the model's CM path at ss or ff would be 30 dB optimistic.
     - moderate
     - The model command runs the worst tt seed's AC CMRR at each corner and labels it so.
     - model bench, not built yet (listed in signoff/pending).
   * - 13
     - After the supply ramp the input stage can rest with D1 = D2 = 0 V, A off, O1 and O2 near VDD and Ms off, leaving only leakage to start it, while the startup bench ran the bias alone.
     - serious
     - A balanced start-up branch in cfia_input pulls O1 and O2 down while D1 and D2 are low and turns itself off once the stage runs.
     - startup bench on the whole macro, both ramps, with Ms1 and Ms2 in settle_us.
   * - 14
     - Swapped tone and short requests, or a short switch that never closes, pass every row, because only the NORMAL gain was locked and nothing was measured in SHORT.
     - serious
     - The system bench reports the probe gain only when, in the same run, TONE reads it times 100 within 3%, SHORT closes the short switches and cuts the probe tone, and the gain returns after TEST falls. The input offset is printed there and for every CMRR sample.
     - system bench (gain, tone_ratio, short_leak, input_offset_uv); cmrr bench (input_offset_uv).
