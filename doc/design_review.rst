Design review
=============

The plan of Coquia was reviewed before any design work by reviewers who had no part
in it, working concrete cases by hand at the worst corner. A second reading of the
revised plan added rows 13 and 14. Rows 15 to 27 come from a review of the first
transistor-level netlist, which was read device by device and simulated at the
corners and crossings. Rows 19a to 19c come from a review of the common-mode tracking
loop of row 19, made by hand from the specification, the plan and a description of
the change before it was built. Rows 28 on come from a reading of the signed-off
design, with CI's own decks run on a scratch clone, and from a fresh reading of the
plan's third revision (the drawn macro and the synchronous demodulator); they keep
that review's numbers, and the demodulator's rows follow when it is built. Each row
gives the failing case, how serious it was, what the design does about it and which
run shows it.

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
     - ac bench prints ms_margin_mv (Vsd(Ms) − 2·ID/gm) at every corner; the input CM at 0.35 and 0.50 V at ss_cold and ff_hot in make crossings (doc/crossings.md).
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
     - cmrr bench on 30 fixed-seed samples at tt; the same samples at ss_cold in make crossings (doc/crossings.md).
   * - 8
     - TEST moved on a TCK edge lets the synchroniser resolve either way, so half the parts sit in GAP when the tester expects TONE.
     - serious
     - TEST may change only while TCK is low and at least half a period before the next rising edge, which the datasheet states.
     - seqbench (tb/cfia_seq_tb.sv) with TEST before, on and after an edge, checking the state after each count of edges, on the RTL and the synthesised netlist.
   * - 9
     - Error currents at D2 were referred through 1/gmi alone, which understates Md's noise and offset.
     - moderate
     - Noise, offset and CMRR budgets refer them through 1/gmi + R1/2.
     - noise bench, and the input offset printed by the system and cmrr benches.
   * - 10
     - A 3-sigma untrimmed offset left no output swing for the 0.16 V signal at 1.08 V.
     - moderate
     - Each output is budgeted at 0.40 ± 0.21 V inside the op-amp's range, and Md has more area.
     - thd bench at every corner; the THD run on 30 mismatch samples at ss_cold in make crossings (doc/crossings.md).
   * - 11
     - The stock flow's remove_buffers strips a break-before-make delay chain, so pad and test switches overlap when TEST falls.
     - moderate
     - Break-before-make is an interlock between the switch drivers, in transistors inside cfia_testnet.
     - system bench prints min_gate_gap_ns over every transition, with the sequencer as the transistors of its routed netlist.
   * - 12
     - Nominal devices are symmetric, so the model's CM path at ss or ff would be 30 dB optimistic.
     - moderate
     - The model bench runs the cmrr bench's 30 mismatch seeds as AC runs at each corner and takes the worst, named in its log and parameter file (row 30).
     - model bench (cmrr_db and cmrr_seed) at every corner.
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
   * - 15
     - The loop amplifier's tail MT (20u/2u) runs in triode at four of five corners (−34 mV at ss_cold), so I0 follows the D-node voltages instead of the mirror.
     - serious
     - VBN is a low-density unit (gm/ID 20) and MT is ten of them (320u/2u). M3/M4 are 600u/1u to lower their Vgs, which leaves MT 53 mV at ss_cold.
     - ac bench (sat_margin_mv) at every corner; the margins deck with --schematic names MT (make crossings, doc/crossings.md).
   * - 16
     - The CMFB tail M41 shares VBP at gm/ID 5.5 and runs in triode at ss_cold and ss_hot (−49 mV).
     - moderate
     - M41 has a local diode fed by one VBN unit and runs at gm/ID 18 (100u/1u).
     - ac bench (sat_margin_mv) at every corner.
   * - 17
     - Bias M2 keeps 15 mV of saturation margin at ss_hot, because the PMOS mirror runs at gm/ID 5.5.
     - moderate
     - M3 to M5 are four times wider (gm/ID 10), and M7 mirrors the low-density VBN diode.
     - ac bench (sat_margin_mv) at every corner.
   * - 18
     - Only Ms's headroom is printed, with a 2·ID/gm knee that flatters it, and the devices that do leave saturation are in no bench.
     - moderate
     - The ac bench prints the smallest Vds − vdss (in magnitude) over the saturated devices of the blocks that stay schematic, and Ms through its replicas, naming the device in its log. The margins deck adds the drawn input stage's devices with --schematic. The design target is 50 mV.
     - ac bench (sat_margin_mv) at every corner; margins deck at the five corners and the crossings (doc/crossings.md).
   * - 19
     - A 50 mV common-mode tone at the signal's frequency modulates the gain, so THD is −42.8 dBc at ss_cold, because the replica drains sit at VCM + Vsg while Ms's drains follow the input common mode. A trial with the cascode gates on the inputs loaded INP and INN and took pm_input to 12°.
     - serious
     - R1 is four units around a midpoint RM. A small loop in cfia_output (NMOS pair, mirror, follower) holds the replica cascodes' common source ST at RM, so the replica drains follow S without loading the inputs. The cascodes are 120u/0.5u. The design target is −50 dBc, met at every corner (−52.0 dBc at ff_hot, schematic).
     - thd bench (thd_cm_dbc) at every corner; stability bench (pm_input_deg, pm_cas_deg).
   * - 20
     - An AC bench whose operating point failed gmin and source stepping falls back silently to a transient operating point and prints a false gain (9.16 V/V on one sample at ss_cold).
     - serious
     - Every bench that rests on an operating point checks the powered-up state (replica current and output common mode in their windows, and no fallback message in the log) and refuses the run otherwise.
     - pytest case of the refusal on a garbled and on a fallen-back run; the 30 CMRR samples at ss_cold among the crossings.
   * - 21
     - The op-amp's own first-stage common-mode loop (RDN and RDP onto CMD, driving M34B and M35B) is never opened.
     - moderate
     - CMD and CMD_IN are ports of cfia_output and of the core, joined at the top level, so the stability bench opens that loop too. Its gain stays below 1 at every frequency, because the CMFB loop holds the first stage's common mode as well, so the bench prints the loop's peak gain, and pm_opamp_cm_deg only where the gain reaches 1.
     - stability bench (opamp_cm_peak_db) at every corner and at the crossings (doc/crossings.md).
   * - 22
     - Start-up is shown for the bias and Ms only.
     - moderate
     - The startup bench also follows the output common mode after both ramps. Ms's currents are read on the replicas, since the drawn input stage's devices are renumbered.
     - startup bench (settle_us) at every corner.
   * - 23
     - The pad admittance has a negative real part (about −4.4 µS at 1 MHz on INP at tt), from D2's swing through Mi2's gate-drain capacitance.
     - moderate
     - Harmless with 1 kΩ electrodes. A run with electrode impedances up to 100 kΩ a side shows no peaking and no ringing. The datasheet states the admittance of each pad.
     - design run recorded in doc/design_notes.md; ds response at the five corners in doc/datasheet.md.
   * - 24
     - The thinnest loop gain and margins sit at crossings, not at locked corners (T of 25.9 at ff, 1.08 V, 85 °C; op-amp and CMFB margins lowest at ss with bcs passives, hot).
     - moderate
     - These corners are in the crossing configuration, run once on the final netlist.
     - make crossings (doc/crossings.md).
   * - 25
     - Noise below 100 kHz is unmeasured and flicker-dominated (81 to 89 nV/√Hz at 1 kHz).
     - moderate
     - The noise bench also prints 1 kHz, 10 kHz and 1 MHz and the integrated noise from 1 kHz to 1.2 MHz. The datasheet will show the spectrum.
     - noise bench (vn_1k, vn_10k, vn_1m, vn_int_uv) at every corner.
   * - 26
     - The leaf schematics are grids of devices joined only by labels, so the pairs, mirrors and loops can't be read in xschem.
     - moderate
     - Each leaf cell is drawn as a schematic, with wires for local nets, labels where a net leaves the drawing and vector instances for the resistor strings.
     - pytest comparison of each redrawn cell's netlist with its reference, device for device.
   * - 27
     - The ac bench reads a peaked response as a wide one (11 MHz of bandwidth with a 69 V/V peak in the trial of row 19).
     - moderate
     - The ac bench also prints the largest gain over the 10 kHz gain. The design target is 1 dB.
     - ac bench (peaking_db) at every corner.
   * - 19a
     - The tracking loop's amplifier runs out of headroom at the top of the input common mode: at ss_cold with 0.45 V on the gates, MA1 keeps 0.09 to 0.12 V and MA4 none, so the loop clips and the fault of row 19 returns on the tone's crest.
     - moderate
     - MA3/MA4 are 80u/1u (low Vsg), MA1/MA2 2u/1u (a lower ATAIL), and the follower MF 10u/1u sets Z between the two limits. Every device of the loop keeps 83 mV or more at the five corners with VCM from 0.35 to 0.50 V.
     - ac bench operating point with VCM at 0.35, 0.45 and 0.50 V (doc/design_notes.md); the VCM crossings (doc/crossings.md).
   * - 19b
     - The new loop has no stability or headroom coverage, though every feedback amplifier's stability must be shown.
     - moderate
     - CAS and CAS_IN are ports of cfia_output and of the core, joined at the top level, so the stability bench opens the loop. Its devices are in the saturation margins of the schematic.
     - stability bench (pm_cas_deg) at every corner; margins bench with --schematic (make crossings).
   * - 19c
     - The loop corrects only the common mode. With 40u/0.5u cascodes, SRP − SRN swings about 3.8 times the input while S1 − S2 swings once, so the replicas copy about 1.2% low, over the 1% budget line.
     - minor
     - The cascodes are 120u/0.5u (gm/ID about 20), which the same hand estimate puts near 0.8%. The error is linear and is centred with the rest of the gain error.
     - ac bench (gain_10k) at every corner.
   * - 28
     - R1 sits behind about 59 Ω of strap and via that the capacitance-only extraction can't see. With Magic's resistance extraction of the drawn input stage the gain at 10 kHz is 47.72 V/V at tt and 47.50 V/V at ff_hot, against 49.95 V/V signed off.
     - serious
     - Kelvin heads on R1: the Mi sources and the Ms drains reach each head by straps of their own and meet only on it, so no strap carries R1's current between the two Mi sources. R2's units have R1's heads. The design notes give each strap's resistance at typical and high-end metal. With the wiring resistance in, the gain is 49.79 to 50.16 V/V over the five corners, inside the 48 to 52 V/V design target.
     - ac bench (gain_10k) on the extracted blocks at every corner; make crossings, straps step (crossings/straps.toml, wiring resistance), recorded in doc/crossings.md.
   * - 29
     - THD with the 50 mV common-mode tone reaches −40.8 dBc at ff_hot with VCM 0.35 V and −48.2 dBc at ss_cold with VCM 0.50 V, where no THD runs, while the datasheet states a VCM range of 0.30 to 0.60 V from the gain alone.
     - serious
     - The thd bench joins the VCM step of the crossings. The datasheet states the VCM range over which every device stays saturated and the THD with the tone stays at −40 dBc or better at every corner, and the range for −50 dBc, each from its own run.
     - the datasheet's VCM steps (vcm_thd and vcm_margins, doc/datasheet.md), run with cfia_input and cfia_cmfb extracted; make crossings, vcm step, which now runs thd too but has not yet been run on the netlist with all three blocks drawn.
   * - 30
     - The model's bandwidth row can't fail: the fit scales the poles so that the model's −3 dB point equals the transistors'. Its CMRR is a mismatch seed written into the bench by hand.
     - serious
     - The model's poles and gain come from block runs of the input stage's transconductance and the output stage's transresistance at the same corner, so the whole macro's bandwidth is a true comparison. The bench also prints the 1 MHz magnitude and phase of both. cmrr_db is the worst of the bench's own run of the 30 mismatch seeds at that corner.
     - model bench (bw_ratio) at every corner; pytest case in which a pole 20% off moves bw_ratio out of 0.9 to 1.1.
   * - 31
     - CMRR hangs on a few femtofarads of imbalance on nets that carry the common-mode tone (10 fF from INP to ground takes it from 104 to 83 dB), in blocks that were still schematics, and the Mi wells on S1 and S2 (about 0.3 pF each) are in no netlist.
     - serious
     - cfia_output and cfia_cmfb are drawn with every tone-carrying net mirrored about the axis, and each drawn block's n-well capacitance is added per net to its extracted netlist (scripts/wells.py). The 30 CMRR samples run on the netlist with the three blocks extracted.
     - cmrr bench (cmrr_1m_db, 30 samples) with cfia_input, cfia_output and cfia_cmfb extracted; pytest cases of scripts/wells.py.
   * - 32
     - The spectroscopy sweep drives 24.6 mV peak into the macro at 1 kHz, four times the THD row's input, and reports 0.2% impedance errors from a linear model where the transistors clip.
     - moderate
     - The sweep checks the tissue's peak input against the largest input for −40 dBc at the worst corner and refuses an excitation above it. Its excitation is lowered to fit.
     - pytest case of the refusal; make sweep (doc/sweep.md).
   * - 37
     - An area-only well correction leaves out the well's edge, which in an ABBA group with one shared inner well differs by about 16 fF between the two devices. Copied heads alone leave straps in series with R1.
     - moderate
     - Every Mi piece has its own well with the same outline, and each well's capacitance is taken from its area and its perimeter. R1 has Kelvin heads, so no strap carries the gain current in series with R1.
     - the CMRR and gain rows on the extracted netlist with the wells added; make crossings, straps step.
   * - 33
     - An LO that starts a fixed number of DCLK edges after a synchronised DEMOD starts one DCLK period apart for DEMOD edges just before and just after a DCLK edge, so a read of Rcal and a read of the tissue in two DEMOD sessions can differ by 90° or more.
     - serious
     - The counter and every LO flop are held in reset while DEMOD is low, DEMOD may change only while DCLK is low and half a period before its next rising edge, and LO_I first rises on the third rising DCLK edge after DEMOD rises.
     - sequencer bench (logic_bench) on the RTL and the synthesised netlist, with DEMOD placed before, on and after a DCLK edge; the impedance bench, which lowers and raises DEMOD between its reads, is written and read 0.095° at tt but is not yet in the sign-off configuration (signoff/pending).
   * - 34
     - A single rppd has no inner node, so Rin's distributed delay (RC/6) is missing from the simulation, and the LO path needs about 1 ns at ss.
     - serious
     - Rin and Rf are six series rppd units each (RC/6 = 0.46 ns), and the flow's SDC bounds the delay from DCLK to each LO output at 1 ns (0.72 ns at the slow corner).
     - demod_block bench (demod_block_phase) at every corner on the schematic; the flow's setup figure, which times the 1 ns bound. demod_phase on the whole macro is pending (signoff/pending).
   * - 35
     - The impedance rows pass a demodulator whose I and Q conversions differ by 5%, and demod_phase sees the difference only weakly.
     - serious
     - The demod benches read two tone phases 90° apart, which give the I and Q conversions apart, and a row holds them within 0.5%.
     - demod_block bench (demod_block_iq_match) at every corner, and the fault tests/faults/rin_unit_missing.patch, which it catches; demod_iq_match on the whole macro is pending (signoff/pending).
   * - 36
     - The demodulator's benches add 1.3 to 2.4 ms of whole-macro transient to CI.
     - moderate
     - The filter corner is 200 kHz and the demod bench powers the macro up once a corner. The whole-macro runs still take more than 30 minutes a corner with the transistor-level LO, so they are outside the sign-off configuration for now, and the block bench carries the demodulator's limits in CI.
     - CI's time; design notes, "Demodulator benches on the whole macro".
   * - 38
     - With DCLK at four times the excitation frequency, no LO can weight 3f below one third, so the 30 dB stretch row could never pass.
     - moderate
     - DCLK runs at eight times the excitation frequency, and a four-bit Johnson counter gives eight phases, two of which the base design uses.
     - demod_harmonic (stretch) on the demod bench, pending with that bench; the eight-phase channel is not built.
   * - 39
     - The documents stated the tone recovery, the CMRR rows and the power in GAP more widely than their runs hold.
     - minor
     - Each now names its condition: a zero crossing, samples at tt, a 5 µs GAP.
     - README and datasheet.
