# Design notes

Each entry is a failure met while the first cut was brought up, with its cause and its fix. Figures name the run that made them. "Scratch" means a block bench with ideal bias and drive around the netlisted schematic, which is not kept in the project.

## Input stage (cfia_input)

**A's tail in triode.** With Md at 18u/4u, D1 sat at 0.415 V and M3 took 0.27 V of Vgs, so the tail NMOS kept only 0.146 V and carried 81 µA instead of 100 µA (scratch, tt). Md went to 16u/4u and M3/M4 to 150u/1u at gm/ID 25, which gave the tail 0.21 V at tt and 0.175 V at ss_cold. Both were resized again later (Md 23u/4u, M3/M4 600u/1u), for the reasons in "Mi's headroom under a common-mode tone at ff_hot" below.

**Loop gain falls when hot.** With Md at 10u/4u and M3 at 50u, T at 10 kHz dropped to 11.4 at ff_hot, because Mi's output conductance roughly doubles with temperature while a high D1 left Mi only 0.17 V. Lowering D1 and raising the gm of M3/M4 brought T to 21.2 at ff_hot, 23.1 at tt and 85 °C and 24.7 at ss_hot (scratch, replica drains at S). That is under the design target of 25 on the block bench, but in the whole macro the stability bench reads T between 27.0 (ff_hot) and 33.5 (ff_cold), so the sizes are kept. Md at 6 µm length gave T = 22.9 at ff_hot and was not taken, because the 4 µm length comes from the flicker and loop-gain budget.

**CN on the wrong node.** D1 already carries the two Md gates, so a balancing gate capacitor on D1 made the imbalance worse. CN sits on D2, which cuts the common-mode feedthrough at 1 MHz from 2.9e-4 to 6.8e-6 V/V at the input (scratch, tt). A width sweep put the best CN at 4/3 of Md, as expected.

**A's tail in triode at four corners.** MT (20u/2u) mirrored the 2u/2u VBN diode at gm/ID 7.6, so its knee (vdss 0.23 V at tt) sat above the 0.16 to 0.21 V left under TAIL. Its margin was −16 mV at tt and −34 mV at ss_cold, and I0 followed the D-node voltages instead of the mirror (ac bench operating point, schematic). VBN is now a low-density unit (32u/2u at about 10 µA, gm/ID 20) and MT is ten of them (320u/2u), which puts MT's knee at 0.11 V at ss_cold. A first try with 1 µm mirrors gave 40% more current in the output stage's VBT branch than in the diode, because of channel-length modulation at 0.8 V against 0.27 V, so every VBN mirror stays at 2 µm.

**Mi's headroom under a common-mode tone at ff_hot.** With MT saturated, I0 follows VBN's constant-gm current from 35 µA at ss_cold to 93 µA at ff_hot. Md at 18u/4u then left Mi 62 mV at ff_hot, and the trough of a 50 mV common-mode tone took nearly all of it. THD of the 6.36 mV signal with the tone was −39.3 dBc at ff_hot (thd deck with the tone added, ff_hot, schematic), and the first cut gave the same −39.2 dBc there. Raising the electrode bias to 0.45 and 0.50 V gave −50.8 and −57.8 dBc, which confirmed the cause. A wider Md lowers D1 at ff_hot but also lowers TAIL at ss_cold. Md at 22u with M3/M4 at 300u/1u left MT 38 mV at ss_cold, so M3 and M4 went to 600u/1u (gm/ID 30 at ss_cold, 20 mV less Vgs). A 300u/0.5u pair of the same W/L was tried first and gave MT only 25 mV, because the short channel's threshold is higher. The Md sweep with 600u/1u pairs gave:

| Md | MT margin, ss_cold | Mi margin, ff_hot | THD with CM tone, ff_hot |
|---|---|---|---|
| 22u/4u | 58 mV | 106 mV | −50.2 dBc |
| 23u/4u | 53 mV | 116 mV | −52.0 dBc |
| 24u/4u | 48 mV | 125 mV | −53.4 dBc |

Md is 23u/4u and CN 30.7u/4u (ac bench operating point and thd deck with the tone, schematic). The higher I0 at ff_hot also raised the input loop's crossover to 12.5 MHz and took pm_input to 48.7° there. C1 and C2 grew from 57.5u to 65u a side, which brought it back to 52.0° (stability bench, ff_hot, schematic).

**Zero-current state.** From D1 = D2 = 0 V the stage stayed at 1.2 nA a branch for 30 µs at ss_cold with no start-up branch (scratch, `.ic`). MK1 and MK2 now pull O1 and O2 down equally while D1 or D2 is low, and MK3 and MK4 turn them off. The replica current reaches 99% in 86 ns at tt and 230 ns at ss_cold, and the branch is left with 4 pA to 6 nA of leakage per side.

## Input stage layout (cfia_input)

The input stage is drawn by layout/cfia_input.tcl with the kit's Magic generators (`make layout`, picture in doc/cfia_input_layout.png) and signed off on its own by signoff/coquia_input.toml. Every device sits in its own guard ring. Mi1 and Mi2 form a cross-quad of 30-finger pieces, each in a well tied to its source. M3 and M4 share one diffusion in eight groups of 12 fingers, ordered M3 M4 M4 M3 M4 M3 M3 M4, so both centroids sit on the axis and a quadratic gradient cancels as well. Md1, Md2 and CN run CN Md1 Md2 CN Md2 Md1 CN in one-finger pieces. R1 sits on the axis with its S1 units on the left and its S2 units on the right, and C1 and C2 sit side by side below. Each pair has a dummy finger at both ends of its diffusion.

**Finger width moves the tail current.** With MT drawn as 20 fingers of 16u, the extracted loop put D at 0.52 V and the crossover at 11.0 MHz, against 0.45 V and 7.9 MHz on the schematic, and the phase margin fell from 60.9° to 52.7° (input_loop bench, tt). The schematic with MT at ng=20 gave nearly the same (0.50 V, 11.3 MHz, 52.4°). The kit's NMOS carries 15.6% more current in a 16u finger than in an 8u one at the same gate voltage (scratch, tt), so the tail no longer mirrored the 8u fingers of the bias diode. Every device is now drawn with its schematic finger width, except M3 and M4. They have 48 fingers of 12.5u instead of 60 of 10u, so that eight equal groups form an exact centroid, which raises TAIL from 221.4 to 226.7 mV (input_loop bench, tt, schematic with ng=48). CN cannot be split into three equal fingers on the 10 nm grid, so it is drawn as three 10.23u fingers (30.69u against 30.7u), well inside the 1% that LVS allows. CN only loads D2, so no current ratio depends on its finger. A PMOS with 13.75u fingers carries 1% less than the output replicas' 10u fingers (scratch, tt), so Ms, M5 and M6 keep 11 fingers of 10u. With an odd count, one finger of each stands alone at a row end, and the second row is the first turned half round with 1 and 2 swapped. The centroids then agree within 0.05 finger pitch along the rows and one eleventh of a row pitch across them.

**C1 and C2 in units.** The Magic generator draws a cap_cmim of at most 30u a side, so each 65u by 65u capacitor is a 3 by 2 array of 26.54u units (4226 µm², 0.03% more area and 15 fF more perimeter capacitance).

**Common-mode rejection of the drawn stage.** With the extracted stage in every bench, CMRR at 1 MHz read 65.6 dB on all 30 mismatch samples (cmrr bench, tt), against 82 dB on the schematic and a limit of 70 dB. The routing was not the cause. Removing every extracted capacitor left the common-mode gain at 1 MHz nearly unchanged (0.028 without them, 0.023 with them, nominal devices). Magic puts the whole diffusion area of a net (188.6 µm² and 1.63 mm of edge for S1 as for S2) on one of its fully tied dummies, chosen by device order. S2's landed on its dummy in the Ms row, which makes a large junction to VDD, while S1's landed on a Mi dummy, whose well is S1 itself. S carries the full common-mode tone, so this one-sided junction turned it into a difference at D. We now draw the Ms row that starts with Ms1 at y = 192 and the one that starts with M6 at y = 210, which puts both areas on Mi dummies. The two rows keep their finger order, so the matching is unchanged. Note that any change that reorders devices can move these areas again, so the `as=` values of the S1 and S2 dummies in the extracted netlist should be checked after each edit.

The routing of the Mi rows is a mirror image as well. In the upper row every net stays on its own half, so D1 and D2 share one track, and so do S1 and S2, INP and INN. In the lower row each pair crosses the axis, so the two nets swap tracks there, the "1" net stepping over on Metal2 and the "2" net on Metal4. R1 was raised by 2.5u, away from the D2 gate track of the Md row. The wiring capacitance into D (fF) is now balanced:

| Coupling (fF) | Before | After |
|---|---|---|
| INP-D1, INN-D2 | 37.54, 37.67 | 38.04, 38.05 |
| INN-D1, INP-D2 | 1.93, 3.74 | 1.95, 1.96 |
| S1-D1, S2-D2 | 40.58, 41.86 | 36.51, 36.79 |
| S2-D1, S1-D2 | 2.30, 2.71 | 3.94, 4.16 |
| INP, INN, S1, S2, RM into D1 and D2 | 82.4, 86.0 | 80.5, 81.0 |
| INP-VSS, INN-VSS | 15.92, 27.45 | 17.12, 17.07 |

CMRR at 1 MHz is now 104.1 dB with nominal devices (cmrr bench, tt, extracted). On the 30 mismatch samples it reads 83.7 to 108.5 dB (worst at sample 19), so the device mismatch sets it again, as on the schematic.

**Results.** DRC is clean, and LVS matches 23 devices and 10 ports. The drawn area is 47,541 µm², more than twice the 0.020 mm² of the budget, mostly for the two capacitors and the spacing between rows. The wider M3/M4 row still fits within the width that the capacitors set. The input_loop bench opens the loop at G1 and G2, drives the stage through the probe model with VBN from cfia_bias, and loads O1 and O2 with a replica and a tracking half-unit each, whose drains are held at 0.85 V through 100 Ω.

| Corner | pm_deg | crossover (MHz) | T at 10 kHz | S (mV) | D (mV) | TAIL (mV) |
|---|---|---|---|---|---|---|
| tt | 62.1 | 7.08 | 37.2 | 780 | 413 | 227 |
| ss_cold | 70.7 | 4.63 | 32.0 | 822 | 405 | 168 |
| ss_hot | 66.9 | 5.72 | 34.9 | 791 | 456 | 267 |
| ff_cold | 55.3 | 9.24 | 40.0 | 752 | 391 | 223 |
| ff_hot | 53.1 | 10.38 | 38.8 | 726 | 464 | 340 |

These come from `signoff run signoff/coquia_input.toml` on the extracted netlist (capacitance only). The schematic gives 52.2° (ff_hot) to 70.4° (ss_cold) on the same bench. The planted fault tests/faults/tail_dummies_counted_in.patch draws MT with 38 conducting fingers, and LVS reports W=304 against W=320.

**R1's straps in series with the gain.** Each S net reached R1 through one Metal3 strap 60 µm long and 0.4 µm wide from its Metal4 trunk, with the Mi sources and the Ms drains joined on the trunk, so R1's signal current ran through the strap, its Via3 and one Via2 cut on each head. That is about 59 Ω in series with R1's 1 kΩ on the kit's typical values, and the capacitance-only extraction can't see it. Magic's resistance extraction of the stage (crossings/straps.toml, `parasitics = "rc"` on cfia_input, the rest schematic) gave a gain at 10 kHz of 47.72, 47.69, 47.76, 47.61 and 47.50 V/V at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 49.95 V/V at tt with capacitance only.

R1 now has Kelvin heads. The Ms drains run on nets of their own in the layout (S1F and S2F, with trunks at x = ∓88 µm), which meet the Mi side only on R1's heads. On each S head a Metal2 stub from the outer end of the head takes the Mi sources' strap (S1 or S2, at 5.5 µm below R1's centre), and a stub from the inner end takes the Ms drains' strap (6.7 µm below). The Mi branch carries the constant I0, so its strap adds only an offset, and the Ms strap is in series with a current source, so neither is a gain error. The head's own contacts and its five Via1 cuts carry R1's current, and R2's units have the same heads, so they cancel in R2/R1. The straps, from the kit's Magic values (typical, and the high-end corner whose vias are about twice the typical):

| Path | Current | Made of | Typical (Ω) | High end (Ω) | Gain error |
|---|---|---|---|---|---|
| before: trunk to R1, a side | R1's | Metal3 60.3 by 0.4 µm, Via3, one Via2 a head | about 59 | about 105 | −5.4% at tt |
| Mi sources to a head (S1, S2) | I0 | Metal3 62.2 by 0.4 µm (155 squares), one Via2 cut, Metal2 stub 1.5 µm | 13.7 + 9 + 0.7 = 23.4 | 16.0 + 20 + 0.8 = 36.8 | none, 1.2 mV of drop at tt, equal on both sides |
| Ms drains to a head (S1F, S2F) | I0 + vin/R1 | Metal3 87.4 by 0.4 µm (218 squares), one Via2 cut, Metal2 stub 2.7 µm | 19.2 + 9 + 1.2 = 29.4 | 22.5 + 20 + 1.4 = 43.9 | none, in series with Ms |
| head Metal2 between the two stubs | part of R1's | 1.2 by 0.37 µm, two heads in parallel a side | 0.14 a side | 0.17 a side | at most −0.03% |

With the Kelvin heads the same resistance extraction gives 50.02, 49.79, 49.84, 50.16 and 50.00 V/V at tt, ss_cold, ss_hot, ff_cold and ff_hot (cfia_input with wiring resistance, the rest schematic), and with cfia_output and cfia_cmfb drawn and extracted the same way too, 49.89, 49.76, 49.72, 49.97 and 49.73 V/V. Both are inside the 48 to 52 V/V design target at every corner (`signoff sim crossings/straps.toml ac`, recorded again by make crossings in its straps step, doc/crossings.md). The capacitance-only ac bench gives 49.95 V/V at tt, as before. The `as=` of the S1 and S2 dummies were checked after the change: both diffusion areas (188.6 µm²) are still on Mi dummies.

## Output stage and CMFB (cfia_output, cfia_cmfb)

**Op-amp tail in triode.** A tail mirrored from VBP had only 0.185 V at ss_cold against a 0.29 V knee (gm/gds of 1.8). The tail is now mirrored from VBN through a local PMOS diode at gm/ID 20 and L = 3 µm, which keeps 0.19 V against a 0.11 V knee at ss_cold.

**Positive inner loop behind the CMFB.** The CMFB loop read −180° at DC when opened at CMC. The output common mode moves VG through R2, VG moves the op-amp's tail node, and the tail's output conductance times the first stage's common-mode gain closed a positive loop with a gain of 4.6 at tt and 58 at ss_cold. The saturated tail above and the CMD diode loads bring that inner loop to 0.22, 0.47 and 0.13 at tt, ss_cold and ff_hot.

**Latched outputs at ss_cold.** With both outputs at 1.07 V, VG cuts off the PMOS pair, the first-stage outputs float low and the drivers stay off. M27 and M28 inject 5.8 µA into each first-stage output, which is mirrored into about 90 µA of driver current against the 80 µA sources, so the state can't hold.

**Output common mode off VCM.** The loads, the CMFB diode and the drivers had different finger widths, so the narrow-width threshold shift moved their current ratios and the output common mode sat 9 to 20 mV off VCM. Every device of that set now has 2 µm fingers, and the error is 2 mV at tt and 8 mV at ff_hot (scratch).

**Common-mode tone modulates the gain.** The replica cascodes had their gates at VCM, so the replica drains sat at VCM + Vsg while Ms's drains S1 and S2 followed the input common mode, and the copy ratio moved with it. With a 50 mV tone at the signal's frequency, THD was −42.5 dBc at ss_cold (thd deck with the tone, schematic). The cascodes are now driven by a small loop that holds their common source ST at RM, the midpoint of R1's four units. ST is the tracking branch's cascode source, which sits at the replicas' common mode because M21 carries I0 in the same unit as M14 and M17. The loop is an NMOS pair (MA1 on RM, MA2 on ST) into a PMOS mirror, with CZ at its output Z and an NMOS follower (MF) down to the cascode gates (CAS). The cascodes no longer need Mi's unit and are 120u/0.5u, so CAS carries about 1 pF instead of 18 pF. The sizes came out of the headroom window at Z: Z must stay above ATAIL at ff_hot and below VDD at ss_hot with the tone's crest on RM. A 10u/1u mirror left MA1 in triode at ss (ZD too low), a 20u/0.5u follower left MA2 in triode at ff_hot (Z too low), and a 2u/1u follower took MA4 to 11 mV at ss_hot with VCM at 0.45 V. The kept set (MA1/MA2 2u/1u, MA3/MA4 80u/1u, MF 10u/1u) keeps every device of the loop at 83 mV or more at the five corners with VCM at 0.35, 0.40, 0.45 and 0.50 V (ac bench operating point, schematic). THD with the tone is now −67.4, −63.9, −64.6, −63.6 and −52.0 dBc at ss_cold, ss_hot, tt, ff_cold and ff_hot (thd deck with the tone, schematic).

**Tracking cascode and sinks at a low electrode bias.** With VCM at 0.35 V at ff_hot, M21 kept 11 mV and the sinks M23 and M24 (18u/4u at gm/ID 4.8) about none, because their drains follow VCM while their knees grow with I0. The tracking diode and the sinks are now 36u/4u, which gives M21 146 mV and the sinks 100 mV or more there (ac bench operating point, ff_hot, VCM 0.35 V, schematic).

**CMFB tail in triode.** M41 shared VBP at gm/ID 5.5 and had −5 mV at ss_cold and −49 mV at ss_hot. It now has a local diode (M46, one VBN unit, into M47 at 50u/1u), and M41 is 100u/1u at gm/ID 18, which leaves it 95 mV at ss_hot (ac bench operating point, schematic).

**Current budget.** The output stage draws 371 µA at tt against 350 µA, because of the local tail bias and the two pull-ups. The macro was then at 0.725 mW (power bench, tt, schematic). The repairs of the review's rows 15 to 19 (wider bias mirrors, the CMFB tail's diode, the cascode driver) later took it to 0.939 mW (power bench, tt, input stage extracted), against the limit of 1.2 mW.

## Wells of the drawn blocks

The kit's Magic extraction rules leave the n-well junctions out, and a well tied to a signal net carries that net's swing onto the substrate. After scripts/extracted.py (see "Run time of the extracted blocks"), scripts/wells.py measures every drawn NWell polygon (area and perimeter), finds the net that its taps reach through KLayout's connectivity and the layout's labels, and adds one capacitor per net from the net to VSS to Magic's own netlist (`make wells`, from `signoff extract layout/extract.toml`). A well on a net without a label stops the build. Every configuration that runs a drawn block names that netlist with its `extracted` key.

The kit has no model of a plain n-well junction. Its isolation box (ddnwpsub in diodes.lib) models the junction of a lightly doped n-well to the same p-substrate, and we take its outer junction at zero extra spacing: 70.13 aF/µm² of area and 0.471 fF/µm of edge at zero bias. The area term is set by the substrate's doping, which is the same for both wells. The deep well's edge is deeper than a plain well's, so the edge term is likely high for a plain well. signoff takes only kit devices, resistors and capacitors in an extracted netlist, so the junction is a fixed capacitor at zero bias, its largest value. At the S nodes' 0.78 V (tt) the junction would be about 212 fF instead of 303 fF, so the netlist errs toward more S-node load, which lowers the input loop's margin and does not hide an imbalance, because the wells on S1 and S2 are drawn equal.

| Block | Net | Wells | Area (µm²) | Perimeter (µm) | Added (fF) |
|---|---|---|---|---|---|
| cfia_input | S1 | Mi1's two pieces | 1890.02 | 360.80 | 302.6 |
| cfia_input | S2 | Mi2's two pieces | 1890.02 | 360.80 | 302.6 |
| cfia_input | VDD | Ms, M5, M6, MK5 | 878.02 | 218.08 | 164.4 |
| cfia_output | SRP | M17's two pieces | 174.72 | 77.28 | 48.7 |
| cfia_output | SRN | M14's two pieces | 174.72 | 77.28 | 48.7 |
| cfia_output | ST | M21's two pieces | 174.72 | 77.28 | 48.7 |
| cfia_output | net2 (op-amp tail) | four pieces of M32 and M33 | 185.03 | 117.44 | 68.3 |
| cfia_output | VDD | replicas, tracking halves, loads, drivers, mirror | 4794.88 | 1075.84 | 843.3 |
| cfia_cmfb | CTAIL | M42, M43 | 215.14 | 59.76 | 43.3 |
| cfia_cmfb | VDD | M41, M47 | 327.31 | 106.40 | 73.1 |

Each Mi piece of the cross-quad already had its own well with the same outline, so no ABBA group shares an inner well. With the wells and the Kelvin heads the drawn input stage gave pm_deg 61.8°, 70.5°, 66.7°, 54.9° and 52.7° at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 53.1° at ff_hot without them. Once scripts/extracted.py had dropped the floating resistor bodies, it gives 61.8°, 70.5°, 66.7°, 54.9° and 52.7° again (`signoff run signoff/coquia_input.toml`, SIGNOFF PASS).

## Bias (cfia_bias)

**M2 at its knee.** The PMOS mirror M3/M4 ran at gm/ID 5.5, and its Vsg left M2 15 mV above vdss at ss_hot. M3, M4 and M5 are now 16u/2u (gm/ID 10), which leaves M2 198 mV there. M7, which feeds the VBP diode, mirrored NGATE at gm/ID 6 and then had 44 mV at ss_hot, so it now mirrors the low-density VBN diode and keeps 159 mV (ac bench operating point, ss_hot, schematic).

The beta-multiplier starts on its own in these models: with the kick device removed and the core forced off, it still reached 9.5 µA in 87 ns. The start-up branch is therefore not exercised by any simulation here and is kept for silicon, where a zero-current state can hold. The core current follows the constant-gm law from 7.2 µA at ss_cold to 15.4 µA at ff_hot.

## Test network and sequencer (cfia_testnet, cfia_seq)

**Weak pad switches.** An 18 µm pad switch gave 460 Ω at ss_cold with 0.45 V on the signal, because of the slow threshold and the body effect. The switch is now 63 µm in 7 fingers, 110 Ω at the same point (scratch).

**Break-before-make sensing.** A skewed inverter can't trip near 10% of VDD, so the interlock senses each gate at 0.36 to 0.46 V and gets its margin from strong gate pull-downs and a weak, slow sensing PMOS. The smallest gap is 0.62 ns at ff_cold (scratch) and 0.90 ns in the system bench at tt. It must be checked again after extraction.

**Pad request on the first edge.** A request that falls the instant TEST rises needs a flip-flop with both set and clear, and the kit's only one is a scan flop marked dont_use. pad_req therefore falls on the first TCK edge, and the test network opens the pads from TEST directly, 0.59 ns after TEST rises at tt.

**Synthesis.** `check -assert` reported the requests as undriven while the kit cells were blackboxes with no pin directions, so the script reads the Liberty with `-lib` before mapping. `dfflibmap` first chose the single-output dfrbpq, which put an inverter behind the set-type pad_req, so that cell is excluded and pad_req comes from the Q_N of a dfrbp.

**Sequencer bench at time zero.** With TEST held low from the first instant there is no falling edge, so the asynchronous reset never fired in the RTL and every output stayed X. The testbench now starts TEST unknown and drops it at 1 ns. On the synthesised netlist the flip-flops are X until then, which is what the reset test is for.

**Icarus and $countones.** The overlap check first used `$countones()` on a function's result, which Icarus 13 got wrong (000 and 010 were flagged as overlaps). It is now written as explicit comparisons.

**Flow floorplan.** At 25% utilisation the core was 40 µm wide and the power grid stopped (PDN-0185), because its TopMetal straps need more width. The core is fixed at 60 × 60 µm in a 95 × 95 µm die, with the 24 cells using about 15% of it.

**Slack at each corner.** This OpenROAD's `report_worst_slack` has no corner option, and the flow's final report gives only the worst over both corners. A final-report hook writes `report_checks -format slack_only` for each corner, and flow/figures.py takes the worse one and checks it against the flow's metrics.

**Routed netlist with fill.** 6_final.v leaves out every physical-only cell, so flow/write_netlist.tcl writes the netlist again from the final database. The converter keeps every cell that has devices in the kit's SPICE and drops only the fill cells (sg13g2_fill_1 to fill_8), which have none. The system bench on the routed sequencer gives 49.917 V/V and a smallest gap of 0.890 ns between a pad gate and a test gate (system bench, tt, cfia_input extracted).

Note that the flow runs its own synthesis, which differs from rtl/cfia_seq.tcl (mux2 and a21o gates, a buf_1 after each request flip-flop and an input buffer on TEST). The requests still come from flip-flop outputs with only a buffer behind them. The sequencer bench and the reset test run on the RTL and on the netlist of rtl/cfia_seq.tcl; the kit's Verilog models have no delays, so the overlap check on the netlist tests the order of events only, and the real break between requests is the system bench's gap.

## LO logic (cfia_lo)

**Icarus and array comparison.** The testbench first checked the LO duty cycle by comparing an array of four counts with `'{4, 4, 4, 4}`, and Icarus 13 stopped in elaboration with a failed assertion. Each output's count is now compared on its own.

## Benches

**Timestep too small.** The startup and system benches stopped with 'timestep too small' on the supply node during the 1 µs ramp and at the SHORT transition, at ngspice's default tolerance. Every run now uses `method=gear reltol=1e-4`, set once in signoff/coquia.toml. The testpath bench at ff_cold and ff_hot and the system bench at ss_cold and ff_hot still stopped on TCK and TEST edges. A 1 nF decoupling capacitor on the bench supply did not help, nor did the trapezoidal method or a tighter abstol or vntol alone. The gate charges of the sequencer's small devices lie below ngspice's default charge tolerance, and `chgtol=1e-16` cleared every case, at about 25% more run time.

**Operating point by transient fallback.** The stability bench at ff_cold and one CMRR sample (seed 27) failed gmin and source stepping, so ngspice took a transient operating point. With the 1 MΩ and 1 µF of the probe, that left the inputs at 0.165 V instead of 0.4 V, and the stability bench read an input loop gain of 10 instead of about 30. Raising the Newton iteration limit to 1000 (`itl1`) lets the direct solution converge in both cases.

**Clock edge on a source breakpoint.** With the extracted input stage, the testpath bench at ss_cold stopped with 'timestep too small' on the supply node at exactly 50 µs, where a TCK rising edge fell on the tone source's start. Moving the tone's start to 50.25 µs alone did not help, and moving the TCK train to start at 49.1 µs, so that no edge meets a breakpoint of another source, cleared it (testpath bench, ss_cold, ss_hot and ff_cold, input stage extracted, ratio 1.0005 to 1.0007).

**Loop gain of unequal halves.** A differential probe that injects equal and opposite signals at both breaks of the input loop read a loop gain of 783 with −177° at 10 kHz (scratch, ss_cold), because the halves are not equal (D1 is a diode, D2 is not). The stability bench opens each break alone, solves the loop-gain matrix with the loading at the breaks, and takes the phase margin of the worst eigen-loop.

**Run time of the extracted blocks.** With all three drawn blocks extracted, `signoff run signoff/coquia.toml` took 34.5 minutes on 8 cores (221 minutes of CPU, with other runs on the machine), against about 10 for the whole of CI's signoff before. The stability bench at ff_hot took 36 s on the schematic and 232 s extracted, and 38 s once the floating nodes were removed from the extracted netlists, with pm_output within 0.03° (scratch configurations). Magic leaves the poly body of every rppd unit as a node of its own that reaches nothing but capacitance, and signoff ties each to ground through 1e15 Ω: 88 of them in cfia_output, 8 in cfia_cmfb and 4 in cfia_input. Every operating point, and every AC run re-solves one, then crawled through gmin stepping. Tying them through 1 GΩ instead did not help. The kit's rppd model already holds each body's capacitance to the substrate (its ca and cp terms, 90 aF/µm² and 25 aF/µm, about 25 fF for a 0.5u by 260u unit against Magic's 27 to 32 fF), so scripts/extracted.py drops these nodes with every element on them. That removes 9.4, 241.9 and 256.6 fF from cfia_input, cfia_output and cfia_cmfb, of which 7.5, 182.1 and 215.1 fF are to VSS and so counted twice before, 0.6, 33.0 and 41.0 fF lie between two bodies, and 1.3, 26.8 and 0.6 fF couple a body to a wire above it, which is lost. Merging each device's parallel fingers into one device of ng fingers (their junction areas summed) was tried as well, because Magic extracts every finger as a device of its own (680 MOS devices in the three blocks against about 70 in their schematics). It halved the stability bench's time again (38 s against 86 s at ff_hot), but it moved pm_input at ff_hot from 52.55° to 51.41°, and at ss_cold the operating point of the ac, noise, thd, testpath and model benches then failed every stepping method (full `signoff run`, scratch netlists). The merge is therefore not used, and the extraction's own devices are simulated.

**CI time.** With the floating bodies dropped and the fingers kept, a whole .ci/run on a clean clone took 36.5 minutes on 8 cores with nothing else running (190 minutes of CPU), over the 30 minutes aimed at, and passed. The README's main job (`make`, with the system bench at tt) and `signoff run signoff/coquia.toml` take most of it. The finger merge above would cut it, but not until it gives the same figures and converges at ss_cold.

**Operating point of the R2 fault.** The first version of tests/faults/r2_three_units_short.patch shorted units 11, 12 and 15 of R2P (and their mirror images), and the ac bench's operating point then failed gmin and source stepping at tt and fell back to a transient one, which the bench refuses. The schematic with the same 23 units converged at once (gain 44.17 V/V). Shorting units 45, 46 and 49 instead converges, and gives 44.01 to 44.28 V/V over the five corners (ac bench, extracted). The cause was not traced. The fault is aimed at the gain row, so its catch must be a figure and not a refusal.

## Electrode impedance

The pad admittance has a negative real part, because D2 couples back onto the input through the gate-drain capacitance of Mi2. We checked that a high electrode resistance can't make the amplifier peak or ring. The ac bench and the step bench (a 1 mV differential step with a 10 ns edge) ran with the spreading resistance RSPREAD at 1, 10 and 100 kΩ a side, at the five locked corners on the schematic netlist: `signoff sim crossings/crossings.toml ac step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at rspread=1e3,1e4,1e5`.

| RSPREAD | peaking_db, largest | overshoot_pct, largest | gain_10k (V/V) | bw_mhz |
|---|---|---|---|---|
| 1 kΩ | 0.00007 (ss_hot) | 0.013 (ff_hot) | 49.53 to 50.15 | 2.35 to 3.81 |
| 10 kΩ | 0.00005 (ss_hot) | 0.015 (ss_cold) | 49.08 to 49.70 | 2.53 to 3.59 |
| 100 kΩ | 0.0011 (ff_hot) | 0.010 (ss_cold) | 44.99 to 45.58 | 0.60 to 0.63 |

The response neither peaks nor rings up to 100 kΩ. At 100 kΩ the gain at 10 kHz drops by 9% in the divider of the electrode against the 1 MΩ pad bias resistors, and the electrode with the pad and input capacitance puts a pole near 0.6 MHz. Both belong to the source, not to the amplifier. The step settles to 1% within 1.3 µs there, and within 0.37 µs at 10 kΩ and below.

## Op-amp common-mode loop

The stability bench opens the op-amp's first-stage common-mode loop at CMD (RDN and RDP averaging onto M34B and M35B) with every other loop closed. Its gain stays below 1 at every frequency, at most −17.6 dB near 15 MHz over the five locked corners (stability bench, schematic), because the CMFB loop holds the first stage's common mode as well. A loop that never reaches unity gain has no phase margin, so the bench prints opamp_cm_peak_db, and pm_opamp_cm_deg only where the gain reaches 1.

With CMC held at AC ground by a 1 F capacitor (a trial at tt, not kept), the same break reads a gain of 7.3 at −180° at DC. Without the CMFB, the output common mode moves VG, the op-amp's tail and the first stage's common mode in a positive loop, as found earlier behind the CMFB. The CMFB must therefore be up whenever the op-amp is. A one-case trial of the crossing target on an earlier netlist of this work read the CMFB break at −180° at DC with a gain of 163 at ss_cold with VCM at 0.50 V, with the op-amp tail M31 at 26 mV of margin, and the stability bench refused to give a margin. The change that moved it was not traced. On the final netlist the same case reads pm_cmfb 75.7° on the schematic (`signoff sim crossings/crossings.toml stability --corner ss_cold --at vcm=0.5 --schematic`) and 75.7° with cfia_input extracted (make crossings, doc/crossings.md), with M31 at 42 mV, so the inner loop stays below unity there.

## Crossings

`make crossings JOBS=6` ran once on the final netlist (crossings/crossings.toml, cfia_input extracted, the rest schematic; the margins step on the schematic) and wrote doc/crossings.md. Every row it judges is met at every case: at the eight supply, temperature and passive crossings, gain 49.66 to 50.03 V/V, bandwidth at least 2.39 MHz, noise at most 15.17 nV/√Hz, pm_input at least 56.5° (ff_1v08_hot), pm_output at least 63.2° (ss_bcs_hot), pm_cmfb at least 70.5° (ss_bcs_hot) and startup at most 0.55 µs. With VCM at 0.35 and 0.50 V at ss_cold and ff_hot, pm_input is at least 52.9° (ff_hot, 0.50 V). On the 30 mismatch samples at ss_cold, CMRR at 1 MHz is at least 80.15 dB (sample 23, the stretch row met by 0.15 dB), THD at most −70.9 dBc (sample 24) and thd_cm_dbc at most −62.1 dBc (sample 17).

**CMFB tail in triode at VCM 0.50 V.** A trial of the vcm step before the final netlist left M41 in cfia_cmfb 11.0 mV of margin at ss_cold with VCM at 0.50 V. The sensing pair M42/M43 at 40u/1u (W/L 40) needed so much Vsg at 4 µA that its source rose to within a few tens of millivolts of M41's knee once its gates sat at 0.50 V. The pair is now 80u/0.5u with eight fingers (W/L 160, the same gate area, so the same matching), which lowers its Vsg by about 45 mV: M41 keeps 55 mV in a scratch run of the block at that point, and the worst device there is no longer in the CMFB. pm_cmfb fell from 74.0° to 70.5° at ss_bcs_hot (stability bench, make crossings), which was not traced further; the wider pair's higher transconductance, which raises the CMFB loop's gain, is the likely cause. It is still far over the limit of 45°.

**Saturation margin short of the design target at ss_cold with VCM 0.50 V.** On the final netlist the ac bench reads sat_margin_mv 36.6 mV there (make crossings, vcm step, cfia_input extracted): Ms1/Ms2 through their replicas M13/M16 at 36.6 mV, the op-amp tail M31 at 42.1 mV and M13/M16 as their own devices at 45.6 mV. All are saturated, but the design target of 50 mV is missed. The cause is the headroom between VDD and VCM, 0.58 V at 1.08 V: it must hold Mi's Vsg and Ms's knee in the input stage, and the op-amp pair's Vsg and its tail's knee in the output stage. At the other three vcm cases and at all eight crossings the worst margin is at least 69.2 mV (ss_bcs_hot, M31). Mending Ms would need a new input stage and a new layout, so the miss is kept here and is not a limit. The margins step reads at least 53.1 mV at the five locked corners (xin.xmt at ss_cold, schematic).

## Verilog-A model (model/)

The model follows the macro's two stages. The input stage turns the voltage between the pads into a replica current, which the output stage's mirrors deliver into its virtual grounds (VGP, VGN), and the output stage's op-amp turns that current into the output voltage through R2 and C2. The model bench measures each stage on its own, at the corner that it runs, on the netlist that signoff hands it:

| Run | Circuit | Drive | Read |
|---|---|---|---|
| transconductance | whole circuit, VGP and VGN held at the output common mode through 1 mΩ and an ammeter each, op-amp inputs on the held nets as in the macro | 1 V differential at the tissue, through the probe | current into VGP less current into VGN, over the pad voltage |
| transresistance | whole circuit with its loops closed as in the macro | +1/2 A into VGP, −1/2 A into VGN, inputs at rest | differential output |

Both runs are one deck (model/decks/stages.spice), which wraps coquia_core with VGP and VGN as ports and keeps the rig's instance names, so the whole circuit's nodesets apply. It probes only ports and labelled nets, because the extracted blocks renumber their devices. The same holds for the powered-up check of every model deck, which reads the gate drive on O1 and O2, the supply current and the common modes instead of the replica currents. Each response is fitted with a gain and two poles from 10 kHz to 10 MHz, magnitude and phase alike. The product of the two stages must match the whole macro's gain at 10 kHz within 1%, or the bench stops, and at tt it matches within 0.01%. A real zero added to either section fitted to infinity, so the sections have none.

The bandwidth is then compared on the whole macro behind the probe, model against transistors. At tt (model bench, cfia_input extracted, other blocks schematic) the product of the fitted stages has 2.87 MHz from the pads to the outputs, against 2.81 MHz in the same run's table of the transistors. Behind the probe the transistors reach 2.96 MHz, because the negative real part of the pad admittance lifts the probe's transfer near 3 MHz, and the model's capacitive pads give 2.86 MHz, so bw_ratio is 0.965. Over the five locked corners it is 0.942 (ff_cold) to 0.989 (ss_cold). A test case shows that moving one pair of poles by 20% moves bw_ratio to 0.8 or 1.2 through the same comparison code.

cmrr_db is the worst of 30 AC runs at 1 MHz, one for each seed of the cmrr bench. Each run takes the corner's header with the kit's mismatch sections and `.option seed=N`, exactly as signoff writes it for sample N, and starts from the nominal operating point as a nodeset. At tt the runs give the cmrr bench's own AC figures (89.65 and 90.74 dB for samples 1 and 2, and 85.64 dB for sample 28, the worst). One corner of the bench took 121 to 172 s of CPU time on one core over two five-corner runs, of which the 30 samples took 87 s at tt and 103 s at ff_hot in the first.

1. **The bandwidth row could not fail.** The first model had one pair of poles for the whole macro, and its fit scaled the natural frequency until the model's −3 dB point behind the probe equalled the transistors'. bw_ratio was 0.999 to 1.001 at every corner by construction, while the 1 MHz and 10 MHz figures, which were not fitted, disagreed. The fix is the stage fit above, which never looks at the macro's −3 dB point.

2. **A seed written into the bench.** cmrr_db was once the CMRR of tt's worst sample (seed 19, then 28), run at every corner. ngspice deals the mismatch draws to the devices in netlist order, so the routed sequencer's cells alone moved seed 19 from 83.70 to 116 dB. The bench now runs all 30 seeds itself, so a change in any block picks its own worst sample, and away from tt the figure is that corner's worst, not one tt sample (ss_cold sample 3 at 79.69 dB, ff_hot sample 26 at 82.60 dB).

3. **Device names inside drawn blocks.** The powered-up check read the replica currents from xm13 and xm16 inside cfia_output, which extraction renumbers once that block is drawn. The model decks now read only ports and labelled nets (O1, O2, VDD, OUTP, OUTN, INP, INN).

4. **Fit band past the sweep's points.** The first stage fit at tt stopped with "the response does not cover 10 kHz to 1e+07 Hz", because ngspice's `dec 20` points from 1 kHz do not land on 10 MHz (9.42 and 10.58 MHz). The fit now requires only that the sweep reaches 10 MHz.

5. **Transistor tables overwritten.** The model's deck wrote ac_dm.txt like the whole-circuit deck, so the transistors' tables in the run folder were the model's after the bench finished. Each deck now writes under its own prefix.

6. **Operating point solved again for every deck.** Each analysis solved its own operating point with gmin stepping, 5.7 s at tt for the whole macro, and one corner of the first bench took 86 s. The bench saves the first operating point, turns it into `.nodeset` lines and starts every later deck from it, including the stage runs and the 30 mismatch samples.

7. **Two real poles merged.** A fit of the whole macro with two real poles drove them onto each other. Each section therefore takes a natural frequency and a Q factor, and the output stage's Q of about 0.25 is two real poles (2.9 and 42 MHz at tt).

8. **Pad capacitance from an interpolated current.** Interpolating the pad current on a logarithmic frequency axis biased the capacitances by 0.16%. The current is divided by ω before it is interpolated.

9. **Sweep level.** The spectroscopy sweep drove the thesis's 10 µA, which puts 24.6 mV peak on the inputs at 1 kHz on healthy tissue, past the −40 dBc THD of the transistors. It now drives 5 µA (12.3 mV peak) and refuses an excitation whose peak over both tissues, the calibration resistor and the sweep's frequencies is above the smallest largest input for −40 dBc in the datasheet's generated table. That figure is read from the committed datasheet, not typed in, and today it is 20.3 mV (ds thd, ss_cold). The ds thd runs cover tt and ss_cold only. The committed record of the spectroscopy sweep comes from the recipe of `make sweep` run on its own, because make's layout prerequisite in this tree also names the cfia_output and cfia_cmfb layouts, which are not drawn yet. At 1 MHz on healthy tissue it gives −6.00% and −29.5° with the nominal gain on the model against −5.80% and −30.1° on the transistors (bench sweep, tt, cfia_input extracted).

ngspice 45 gives .noise contributions from OSDI `white_noise` and `flicker_noise`: a one-source deck gave exactly the expected 200 nV/√Hz white and 10 µV/√Hz at 1 Hz.

## Datasheet runs (datasheet/)

**Reset in a control loop.** A `reset` inside an ngspice control loop reloads the whole netlist, about 13 s a point, so the datasheet decks alter their sources in place. Newton's first try failed at every VCM step, so those loops set `option noopiter`.

**VCM sweep.** A DC sweep of VCM lost its operating point at ss_cold and was dropped for AC runs at 50 mV steps. At ss_cold with VCM at 0.90 V the operating point came out NaN and the AC run stopped, so the sweep ends at 0.85 V.

**Gain above the VCM range.** At ss_cold the 10 kHz gain rises to 53.8 V/V with VCM at 0.60 V, 64.9 V/V at 0.65 V and 112 V/V at 0.70 V (ds response, netlist E). The cause was not traced. The likely one is the headroom of the input pair and the feedback pair, which shrinks as VCM rises. The gain alone holds at every corner from 0.30 to 0.60 V, but that is not the range in which the macro can be used (next note). The system's bias is 0.4 V, and no row covers VCM above 0.50 V.

**VCM range under the common-mode tone.** With the 50 mV common-mode tone, THD of the 6.36 mV signal is −26.7 dBc at ff_hot with VCM at 0.30 V, where Mi keeps 17.9 mV of margin and the tone's trough takes it, and −32.4 dBc at ss_cold with VCM at 0.55 V, where Ms is 11.5 mV out of saturation on the tone's crest (ds thd, step vcm_thd, and margins, step vcm_margins). At ss_hot with 0.55 V, Ms is 23.6 mV out and the replica M13 and the op-amp tail M31 leave saturation too. The datasheet therefore states 0.35 to 0.50 V for −40 dBc or better, and 0.40 to 0.45 V for −50 dBc. The two ends are set by the same input stage at opposite corners (Mi's headroom above D1 at ff_hot, Ms's below VDD at ss_cold), so a change of Mi's Vsg shifts the window rather than widening it. Passing 0.55 V would need about 24 mV more for Ms at ss_cold, which means a wider Ms and replicas, more Ms noise and a new input-stage layout, so no circuit was changed. Note that the crossings' thd row has `samples = 30`, so a nominal run of it needs `--samples 0`.

**Shorter THD runs.** Over 10 to 30 µs the THD agreed with the thd bench's 20 to 80 µs window within 0.01 dB at tt, with and without the common-mode tone, so the datasheet's THD runs stop at 30 µs.


## CMFB layout (cfia_cmfb)

The CMFB block is drawn by layout/cfia_cmfb.tcl (`make build/layout/cfia_cmfb.gds`, picture rendered by `make doc/cfia_cmfb_layout.png`) and signed off on its own by signoff/coquia_cmfb.toml. The block is a mirror image about x = 0, with the OUTP side on the left and the OUTN side on the right. From the bottom up it holds the two averaging strings, CAP and CAN, M46, the loads M44 and M45, the error pair M42 and M43, and the tail row of M41 and M47. Every device sits in its own guard ring, and every device keeps its schematic finger width. Metal4 trunks join the rows. The nets that carry the output common-mode tone have mirrored trunks (OUTP and OUTN at x = ∓9.5 µm, AVG at both ±5.5 µm, CMC and M43's drain at ∓2.5 µm), and CTAIL has one on the axis.

| Group | How it is drawn |
|---|---|
| RAP, RAN | eight straight 0.5u by 260u units in two arrays of four, one on each side of the axis, ordered P N N P and N P P N, so both strings share a centroid. Each string snakes from OUTP or OUTN through its units to AVG. The AP1/AN1 and AP3/AN3 straps run below the arrays, and AP2 and AN2 run above, where they cross the axis by swapping tracks as in the input stage's lower Mi row |
| CAP, CAN | one 10u by 10u cap_cmim each at x = ∓7.5 µm. The top plate (TopMetal1) reaches down to the OUTP or OUTN trunk, and the bottom plate (Metal5) to an AVG trunk |
| M46 | four 8u fingers on the axis, with a dummy at each end |
| M44, M45 | one diffusion with a dummy at each end, M44's two fingers around CMC on the left and M45's two around its drain on the right |
| M42, M43 | two-finger pieces around shared drains, ordered A B B A B A A B (A is M42), with a dummy at each end. Both centroids lie on the axis, and the row has its own n-well on CTAIL |
| M41, M47 | one diffusion of 5u fingers with a dummy at each end, 10 fingers of M41, the 10 of M47 and 10 more of M41, so the tail mirrors its diode about the axis |

The units are drawn straight, so the schematic keeps its four 260u units a string, and the strings set the block's height. Folding each unit into two series units of 130u would take about 130 µm off the height, but needs a schematic change and was not done.

**Wells.** The pair's n-well is on CTAIL, which carries the output common-mode tone through M42's gate. It is one well, symmetric about the axis, so both halves have the same outline. The figures below were measured on the drawn NWell polygons of build/layout/cfia_cmfb.gds.

| Well | Net | Devices | Size (µm) | Area (µm²) | Perimeter (µm) |
|---|---|---|---|---|---|
| pair | CTAIL | M42, M43 | 17.78 by 12.10 | 215.14 (107.57 a half) | 59.76 (29.88 a half) |
| tail | VDD | M41, M47 | 46.10 by 7.10 | 327.31 | 106.40 |

Its zero-bias capacitance is 43.3 fF (15.1 fF of area and 28.2 fF of edge), which scripts/wells.py adds to the extracted netlist (see "Wells of the drawn blocks"). With it, pm_deg was 76.44°, 77.05°, 75.89°, 75.41° and 73.66° at tt, ss_cold, ss_hot, ff_cold and ff_hot, 0.3° above the run without the well below, and with the netlist of scripts/extracted.py (see "Run time of the extracted blocks") it is 76.41°, 77.03°, 75.87°, 75.39° and 73.64° (`signoff run signoff/coquia_cmfb.toml`, SIGNOFF PASS).

**Wiring capacitance.** The extraction (capacitance only, `signoff extract signoff/coquia_cmfb.toml`) gives 454.6 fF of wiring. The mirrored nets come out equal:

| Nets | Total (fF) | To VSS (fF) |
|---|---|---|
| OUTP, OUTN | 8.23, 8.23 | 4.10, 4.10 |
| AP1, AN1 | 1.60, 1.60 | 0.84, 0.84 |
| AP2, AN2 | 1.99, 1.99 | 0.68, 0.66 |
| AP3, AN3 | 1.21, 1.21 | 0.51, 0.51 |
| CMC, M43's drain | 19.04, 19.38 | 3.28, 3.52 |

AVG couples 3.82 fF to each output. Magic puts the whole diffusion area of CTAIL, VDD and VSS on one fully tied dummy each, where the junction has no bias across it, and every drain finger of M42 and M43 keeps the same 1.9 pm².

**Failures met.** The first draft failed DRC in four rules and LVS on one port (`signoff run signoff/coquia_cmfb.toml --only drc,lvs`).

- VDD was open. The tail row's VDD strap and the gate track of its dummies were two pieces that shared only a label. Two VDD trunks at ±20 µm now join them.
- The gate pads below the 0.5u fingers of M42 and M43 had 0.081 µm² of Metal2 against the 0.144 µm² of M2.d. Each pad is now extended downward to 0.28 by 0.83 µm.
- The load row's straps ran below the row, and their stubs passed the lower gate pads closer than M2.b's 0.21 µm. The straps now cross the 2u fingers themselves, VSS 0.5 µm below the centre and CMC and M43's drain 0.5 µm above it.
- With the eight units in one array, the inner units' tap vias sat 0.11 µm from the crossing's vias (V2.b). The two arrays of four put them 1.53 µm from the axis, 0.53 µm clear.
- VBP has no device in this block, and its lone label pad was under M3.d's area. It now sits on a 1 µm square of Metal3, and LVS matches the port as unconnected, as in the schematic.

**Results.** DRC with the kit's KLayout deck finds no error, and LVS matches the schematic. The drawn area is 17,209 µm² (46.1 by 373.3 µm). The cmfb_loop bench runs the extracted block with cfia_bias, cfia_input and cfia_output as schematics. It drives the input stage through the probe model at rest, with VCM at 0.4 V through 100 Ω and 2 pF on each output. It puts the macro's estimated wire loads on the nets between the blocks, closes every other loop as the macro does, and opens the CMFB loop at CMC with a series voltage run and a shunt current run. Its post script refuses a run that is not in the powered-up state.

| Corner | pm_deg | Crossover (MHz) | Loop gain at 1 kHz (dB) | Output CM error (mV) | CTAIL (mV) | pm_deg, schematic |
|---|---|---|---|---|---|---|
| tt | 76.13 | 20.28 | 39.81 | 3.32 | 767 | 76.39 |
| ss_cold | 76.74 | 15.09 | 41.59 | 2.04 | 815 | 77.01 |
| ss_hot | 75.58 | 15.62 | 40.75 | 2.94 | 768 | 75.85 |
| ff_cold | 75.11 | 26.62 | 39.88 | 3.91 | 744 | 75.46 |
| ff_hot | 73.36 | 25.92 | 38.92 | 5.32 | 701 | 73.71 |

The extracted figures come from `signoff run signoff/coquia_cmfb.toml` (SIGNOFF PASS), and the schematic ones from `signoff sim signoff/coquia_cmfb.toml cmfb_loop --schematic`. The schematic's 73.71° at ff_hot is close to the 73.7° that the stability bench gives for the whole macro. With VCM at 0.35 and 0.50 V the extracted block gives 77.11° and 75.36° at ss_cold and 73.84° and 72.67° at ff_hot (`--at vcm=...`, one run each). No mismatch samples and no resistance extraction were run on this block.

## Output stage layout (cfia_output)

The output stage is drawn by layout/cfia_output.tcl with the kit's Magic generators and the shared procedures of layout/draw.tcl (`make build/layout/cfia_output.gds`, picture in doc/cfia_output_layout.png), and is signed off on its own by signoff/coquia_output.toml. It is built like the input stage, in rows of devices, each in its own guard ring, with Metal3 straps and gate tracks across each row and Metal4 trunks joining the rows. The VGN half (SRN, VGN, DP, OUTP) is on the left of the axis and the VGP half (SRP, VGP, DN, OUTN) on the right, so every pair of nets that carries the input common-mode tone is a mirror image, and each net of the tone that has no partner (ST, STD, CAS, RM, CMD, the tail net2) has equal wiring on both halves. From top to bottom the rows are:

| Row | Devices | Arrangement |
|---|---|---|
| replicas | M13, M16, M19, M20 | M13 and M16 share one diffusion of 10u fingers: M13's single finger at the left end, M16's at the right, and alternating pairs between. The tracking halves keep their 55u/6 fingers (9.17u) in two 6-finger pieces at the row ends, gates O2 O1 O1 O2 O2 O1. |
| cascodes (two rows) | M14, M17, M21 | cross-quad of 6-finger pieces, M14 and M17 swapping sides between the rows, M21 on the axis, each piece in its own well on its source |
| sinks (two rows) | M22, M23, M24 | pairs around shared drains, M24 M22 M23 above and M23 M22 M24 below |
| R2 | R2P, R2N | 52 R1 units in one row, interleaved |
| op-amp bias | M27, M29, M28 | the tail's diode on the axis, a pull-up each side |
| tail (two rows) | M31 | 27 fingers a row |
| input pair (two rows) | M32, M33 | cross-quad of 3-finger pieces, each in its own well on the tail |
| cascode driver mirror | MA3, MA4 | pairs ordered ZD Z Z ZD ZD Z Z ZD |
| loads | M34, M35, M34B, M35B | one diffusion, dummy M35B M35 M35 M34 M34 M34 M34 M35 M35 M34B dummy |
| drivers (two rows) | M36 to M39 | OUTP's drivers left, OUTN's right |
| VBN mirrors | M30, MFS, MAT | one diffusion, M30 MFS MAT MFS M30 |
| cascode driver | MA1, MA2, MF | MA1 and MA2 side by side on the axis |
| Miller resistors | RZP, RZN | two R1 units a side |
| CM sense | RDP, RDN | each 240u resistor as eight 30u units, CMD at the inner ends |
| capacitors | C2N, CCP, CZ, CCN, C2P | CZ on the axis, C2 in two units a side |

R2P and R2N are 52 units of R1's rppd (the same generator call, w 2 l 7.45 bar 0 guard 1), each with R1's heads (five Via1 cuts from the generator, then one Via2 cut onto Metal3). The left half of the row runs P N N P and the right half is its mirror image N P P N. R2P runs from its OUTP head at the left end to its VGP head at the right end, and R2N from OUTN at the right end to VGN at the left end, so unit k of R2N is the mirror image of unit k of R2P. Links between neighbours run on the heads, the links over two units of the other resistor run 1 µm inward over the bodies, and the two links that cross the axis step over each other (R2P on Metal4, R2N on Metal2, each with two four-cut vias). The OUT and VG ports are labelled on the Metal3 of their heads, which makes these the Kelvin points of R2. The cascodes and sinks reach the VG head on the VG trunk, which drops onto the head through a 3 by 3 Via3 array. The op-amp gate (AMP_P, AMP_N) has a strap of its own that ends under the VG trunk 5 µm below the head, where the top cell joins it to VG. The drivers and both capacitors reach the OUT head on the 2 µm OUT trunk. OUTP and OUTN cross to their C2, which sits with its VG, on TopMetal1 at two heights.

Besides the ports, the layout labels the inner nets SRP, SRN, ST, STD, DP, DN, net1, net2, Z, ZD and ATAIL on their Metal4 trunks, so a bench can probe them. VCM enters the block's port list but no device, so its port is a lone labelled Metal3 pad.

**Replicas counted twice.** The first cut copied the two-row pattern of cfia_input's Ms row, which there holds four devices. With only M13 and M16 it drew each twice, and LVS reported W=220 against W=110. The replicas are now one row. Each has 11 fingers, so no single row makes an exact centroid that is also a mirror image. Alternating pairs between M13's single finger at the left end and M16's at the right put the two centroids 0.09 finger pitch apart. The tracking halves can't use the 10u finger, because 55u is 5.5 of them, and their schematic finger is kept, for the reason given in "Finger width moves the tail current" above. Their centroids are a third of a finger pitch apart.

**Shorted gate tracks in the cross-quad.** LVS reported AMP_P and AMP_N shorted. In the lower row of the input pair, each gate net has its piece on the far side from its trunk, so the two tracks at one level overlapped. The lower row takes two levels for the gates and two for DP and DN.

**Metal2 area.** DRC reported 108 M2.d errors. The lower gate contacts of the 0.5 µm devices (cascodes and input pair) and the heads of RD's 0.5u units carry less than 0.144 µm² of Metal2. Each gets a Metal2 pad of its own, which leaves the generator's calls as they are. The lone VCM pad was too small as well.

**Wide-strap spacing.** A 0.4 µm Metal3 strap is wider than 0.39 µm, so a neighbour over a run of more than 1 µm keeps 0.24 µm from it (M3.e), not the 0.21 µm of M3.b. The loads row and the MA1/MA2 row had three such straps 0.62 µm apart, 0.22 µm of space over runs of 18 to 34 µm (four errors). They are now 0.7 µm apart. Neither signoff's DRC nor the kit's KLayout deck (run_drc.py, all tables but density) reports such a pair: the deck measures each Metal3 shape against the wide parts of Metal3 with shielding on, and the strap's own edge, which lies on the edge of its wide part, shields the pair. A scratch check of M1.e and Mn.e as written (KLayout's space check with a projection limit, on the GDS of the three drawn blocks) finds no error. The wider pitch moves pm_deg at tt from 66.68° to 66.73° (output_loop, tt, extracted with wells).

**Capacitors in units.** The generator draws a cap_cmim of at most 30u a side, so C2P and C2N (37.4u by 37.4u) are two units of 26.45u each, 1399.2 µm² against 1398.8 µm² (0.03%), with 62 µm more edge, about 12 fF (0.55%) more. CC (28u) and CZ (30u) are one unit each. RDP and RDN are drawn as 16 units of 30u a side. LVS merges parallel capacitors and series resistors, so the schematic is unchanged.

### Strap resistance

The table gives each strap from the kit's Magic values (Metal3 and Metal4 88 mΩ/sq, 9 Ω a Via2 or Via3 cut), and at the worst-case metal corner by hand (103 mΩ/sq, 20 Ω a cut). The last column is the one-off run with `parasitics = "rc"` on the cell (a scratch copy of signoff/coquia_output.toml, resistance between the nodes of the extracted netlist). Magic puts the rppd terminal under the head's contacts, so its figures include the head itself (13.42 Ω from the unit to its Metal3, almost all of it the Via2 cut). The head is part of each unit, in R2 as in R1, so it cancels in the ratio R2/R1.

| Strap | Drawn | Typical (Ω) | Worst (Ω) | rc run (Ω) |
|---|---|---|---|---|
| OUT head to OUT port, each side | 0.6 µm of 1 µm Metal3 | 0.05 | 0.06 | 13.42 with the head |
| VG head to VG port, each side | 0.6 µm of 1 µm Metal3 | 0.05 | 0.06 | 13.42 with the head |
| R2 link between neighbours (12 a side) | 6.2 squares of Metal3 | 0.55 | 0.64 | 27.29 with two heads |
| R2 link over two units (12 a side) | 23.6 squares of Metal3 | 2.08 | 2.43 | 28.73 with two heads |
| R2 link across the axis (1 a side) | 10 squares, two four-cut vias | 5.38 | 11.03 | 31.98 with two heads |
| all links of one R2 | | 36.9 | 47.9 | 26.85 a link more than the heads alone |
| VG port to the cascode drains | VG trunk and the cascode rows' straps | 15.4 | 23.8 | 17.1 (VGN), 17.5 (VGP) |
| VG port to the sink drains | | | | 18.7 |
| AMP_P port to the op-amp gates | | | | 26.2 |
| OUT port to the NMOS driver drains | 140 µm of 2 µm Metal4, one Via3 cut, 49 µm of 0.4 µm Metal3 | 27.2 | 42.3 | 23.3 |
| OUT port to the PMOS driver drains | | | | 25.4 |

The straps between R2's Kelvin points and its ports are under 0.1 Ω a side. The links inside R2 add 36.9 Ω to each side alike, which raises R2 by 0.14%. R1's own link through RM is of the same kind. The cascode, sink and gate straps carry no R2 current in series with the ratio (the cascode and sink are current sources, and the gate draws none). The driver straps do carry R2's current, 23 to 25 Ω between the drivers and the OUT port in the rc run, well above the 2 Ω that Coquia architecture, "Revision 3: the drawn macro", asks of R2's straps. They lie inside the op-amp's loop and outside R2's Kelvin points, so they raise the loop's output resistance rather than the gain. The rc run, with the resistance of every strap, gives 2° more margin than the capacitance-only run. Moving the drivers next to R2's OUT heads, or joining them on a wide TopMetal1 strap, would bring them down. This is left open.

### Wells on signal nets

Each piece has its own well, and the outlines on both halves are equal (from the drawn NWell polygons of build/layout/cfia_output.gds). scripts/wells.py adds them to the extracted netlist (see "Wells of the drawn blocks").

| Net | Wells | Each (µm², µm) | Total area (µm²) | Total perimeter (µm) |
|---|---|---|---|---|
| SRP | two M17 pieces | 87.36, 38.64 | 174.7 | 77.3 |
| SRN | two M14 pieces | 87.36, 38.64 | 174.7 | 77.3 |
| ST | two M21 pieces | 87.36, 38.64 | 174.7 | 77.3 |
| net2 (op-amp tail) | four pieces of M32 and M33 | 46.26, 29.36 | 185.0 | 117.4 |

At the junction values of "Wells of the drawn blocks" these are 48.7 fF on each of SRP, SRN and ST and 68.3 fF on the tail. With them in, pm_deg was 66.64°, 67.89°, 66.65°, 65.37° and 63.39° at tt, ss_cold, ss_hot, ff_cold and ff_hot, within 0.05° of the table below, and with the netlist of scripts/extracted.py (see "Run time of the extracted blocks") it is 66.73°, 67.99°, 66.74°, 65.45° and 63.47° (`signoff run signoff/coquia_output.toml`, SIGNOFF PASS, with the straps of "Wide-strap spacing").

### Results

DRC is clean, LVS matches, and the drawn area is 92,404 µm², six times the 0.015 mm² of the budget. The capacitor row sets the width (226 µm) and the 20 rows the height (410 µm). The output_loop bench drives the input stage (schematic) through the probe model at rest, with cfia_bias and cfia_cmfb as schematics, 2 pF and the CMFB's sense network on each output, and every other loop closed. It opens the op-amp's differential loop at AMP_P and AMP_N against VGP and VGN and takes the worst eigen-loop of the double injections.

| Corner | pm_deg | crossover (MHz) | pm_deg, rc run | output CM − VCM (mV) | VG (mV) |
|---|---|---|---|---|---|
| tt | 66.6 | 40.1 | 68.7 | 3.3 | 391 |
| ss_cold | 67.9 | 30.6 | 69.8 | 2.0 | 393 |
| ss_hot | 66.7 | 31.2 | 68.7 | 2.9 | 400 |
| ff_cold | 65.4 | 51.8 | 67.6 | 3.9 | 385 |
| ff_hot | 63.4 | 50.6 | 65.7 | 5.3 | 398 |

The first columns come from `signoff run signoff/coquia_output.toml` (output_loop bench, extracted netlist with capacitance only) on the layout before the well junctions were added and the straps of "Wide-strap spacing" were moved, and the rc column from the scratch run with `parasitics = "rc"`. The schematic gives 67.3° (ff_hot) to 71.8° (ss_cold) on the same bench, so the extracted wiring costs about 4° and lowers the crossover by about 10%.

## Demodulator (cfia_demod)

Each channel takes OUTP and OUTN through Rin into the virtual grounds of its own fully differential op-amp, which has Rf in parallel with Cf from each output back to its virtual ground. Four NMOS switches a channel commutate the current where the voltage does not move, between the ends of Rin and the two virtual grounds. With LO_I high the current of OUTP goes to IVGN, whose feedback comes from IOUTN, so IOUTP − IOUTN = +(Rf/Rin)(OUTP − OUTN) at DC, and LO_IB high reverses the sign. The Q channel is the same drawing on LO_Q and LO_QB. Rin and Rf are both six rppd units of 0.5u by 39.1u (20 kΩ each, 120 kΩ a string). A single rppd has no inner node, so the six units make the string's distributed delay visible to the simulator, and RC/6 of a string is 120 kΩ × 23 fF / 6 = 0.46 ns from the kit's rppd capacitances. We took 120 kΩ rather than 100 kΩ because Cf is most of the area: 6.6 pF (66.5u square) gives the 200 kHz corner, and the four Cf come to 17,700 µm² against 21,300 µm² at 100 kΩ, while RC/6 grows with R² and stays under the 0.8 ns budget. The op-amp is a two-stage Miller design: a PMOS pair at gm/ID 20 with its gates at VCM, NMOS loads driven by the common-mode control, NMOS drivers with sources from two VBP units, and Cc of 0.5 pF with a 14 kΩ Rz that puts its zero on the output pole. Each op-amp has its own common-mode control, a PMOS pair that compares the two virtual grounds with VCM and mirrors into the first-stage loads. The virtual grounds sit midway between the input and output common mode, so holding them at VCM holds the outputs there too, and the sense pair sees almost no differential swing. The tails come from one local PMOS diode (PB) fed by one finger of a VBN mirror at 2 µm. DEMOD low opens that mirror and pulls PB up, switches off the drivers' sources at VDD, pulls the driver gates down and parks the four outputs at VCM. The logic then holds every LO low, so every switch is open and OUTP and OUTN carry no DC load.

| Branch (tt) | Current |
|---|---|
| PB diode | 3.6 µA |
| first-stage tail and CM-control tail, each of four | 3.6 µA |
| output stage, each of four sides | 23.3 µA |
| whole cell with DEMOD high | 111 µA |

The figures come from the operating point of a scratch bench at tt with the schematic netlist. Every device keeps at least 62 mV above its saturation voltage at rest at all five corners (the CM-control diode at ff_hot), and the op-amp tails keep 140 mV at ss_cold (same scratch bench).

**No node to open the loop.** The port list holds only the outputs of the loop, and the virtual grounds, gates and Rf are all inside the cell, so no bench could insert a break. Each virtual ground now reaches its op-amp and CM-control gates through an rsil link (1u by 1u, about 25 Ω, no DC current). benches/demod_loop.spice reaches the link's two nets by their names inside the instance (xdemod.ivgp and xdemod.igp), shunts the link with its injection source and opens the loop there. The link's resistance then carries only the source's own current, so both injections are exact.

**Low DC loop gain.** The first cut had 46.5 dB of differential loop gain at 1 kHz (scratch loop bench, tt), so the conversion sat 0.5% low. The NMOS loads at 2u/1u had a gm/gds of 25 and the drivers at 10u/0.5u of 21. Loads at 4u/2u and drivers at 20u/1u give 49.3 dB. The drivers also see Rf as a load, which sets the second stage's gain near gm·Rf, so longer channels buy little more. The gain error is common to both channels and both frequencies and drops out of the impedance ratio.

**Compensation larger than needed.** With Cc at 1 pF and Rz at 8 kΩ the margins were 88° to 91° at the five corners (scratch loop bench). Cc is now 0.5 pF and Rz 14 kΩ, which saves about 1,300 µm² and leaves 82° to 86° in the differential loop and 78° to 84° in the common-mode loop.

**Mirror current above its ratio.** One 8u finger of the 32u VBN unit was meant to give 2.5 µA, and it gives 3.6 µA at tt, because its drain sits at 0.8 V against the VBN diode's 0.24 V. The currents follow it, and the cell stays at 111 µA against the 150 µA budget, so the ratio was left as it is.

**Where the phase error comes from.** With Rin as one lumped 235u unit the block bench read −0.09° at 1 MHz, and with six units −0.24° (scratch, tt, Cc 1 pF). The difference, 0.15° or 0.41 ns, is the string's distributed delay, close to its RC/6 of 0.46 ns. The rest comes from the switches, which open and close around the middle of the LO edge but not exactly at it. Every part of the error is the same in I and Q and shows up as a phase offset.

**I/Q match under mismatch.** On 30 fixed-seed mismatch samples at tt, iq_mismatch_pct spreads from −0.62% to +0.35% with a sigma of 0.22% (demod_block bench, tt, 30 samples, schematic), against 0.01% to 0.03% with nominal devices. The cause is the kit's rppd mismatch: a single 0.5u by 39.1u unit has a sigma of 0.42%, and the ratio of two six-unit strings 0.28% (scratch, 30 samples). Wider units match better, but at a fixed resistance their RC grows faster than their area: 0.7u units would reach 0.75 ns at tt and pass 0.8 ns with wcs resistors. This is left open: the locked I/Q row runs with nominal devices, and the worst sample would miss the 0.5% limit by 0.12%. The op-amp offsets (about 4 mV sigma at the outputs) cancel in the POL difference, and phase_error_deg spreads by only 0.006° over the same samples.

**Bench notes.** ngspice's meas takes no v(a,b) of saved nodes, so the bench builds its differences with let first. The `{$plot}.name` form works in let but not in an if condition, so the worst-case picks copy the vector into the current plot before comparing.

### Results

benches/demod_block.spice drives OUTP and OUTN with an ideal 50 mV peak differential tone around VCM, the four LOs from pulse sources with 1 ns edges through 1 kΩ and 20 fF of wire, LO_Q a quarter period behind LO_I, and 2 pF on each output. The phase is taken against the middle of LO_I's first rising edge. DEMOD is low for the first microsecond, which gives the leakage and park figures, and each read waits 6.4 µs (eight filter time constants) and averages whole LO periods. benches/demod_loop.spice opens both loops of both op-amps with LO_I and LO_Q high, 2 pF on each output. Both ran by `signoff sim` at each corner on a configuration with the locked corners and cfia_bias and cfia_demod from their schematics.

| Corner | conversion_1m | conversion_100k | conversion_ratio | phase_error_0_deg | phase_error_90_deg | iq_mismatch_pct | idd_on_ua | idd_off_ua | park_error_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.99152 | 0.99177 | 0.99975 | −0.234 | −0.230 | 0.032 | 111.0 | 0.0007 | 0.013 |
| ss_cold | 0.98358 | 0.98435 | 0.99923 | −0.285 | −0.274 | 0.012 | 73.9 | 0.00003 | 0.002 |
| ss_hot | 0.98492 | 0.98569 | 0.99922 | −0.278 | −0.265 | 0.015 | 102.4 | 0.0021 | 0.106 |
| ff_cold | 0.99361 | 0.99363 | 0.99999 | −0.191 | −0.191 | 0.030 | 134.0 | 0.0018 | 0.007 |
| ff_hot | 0.99253 | 0.99266 | 0.99986 | −0.184 | −0.181 | 0.031 | 177.5 | 0.046 | 0.242 |

The first columns are the demod_block bench at each corner on the schematic. The DC input current from OUTP with DEMOD low is at most 0.011 nA (input_off_na, same runs). With the tone at the largest input, 0.32 V peak differential (`--at amp=0.32`), conversion_100k is 0.98432 at ss_cold and 0.99265 at ff_hot, within 0.005% of the 50 mV reads, so nothing clips with the 2f ripple on the outputs.

| Corner | pm_diff_deg | pm_cm_deg | differential crossover (MHz) | CM crossover (MHz) | differential loop gain at 1 kHz (dB) |
|---|---|---|---|---|---|
| tt | 85.3 | 82.0 | 10.4 | 5.1 | 49.3 |
| ss_cold | 86.3 | 83.9 | 7.5 | 3.7 | 49.9 |
| ss_hot | 85.5 | 82.9 | 7.8 | 3.8 | 47.7 |
| ff_cold | 83.9 | 80.1 | 14.1 | 6.8 | 50.1 |
| ff_hot | 82.3 | 78.5 | 14.0 | 6.7 | 48.2 |

These are the demod_loop bench at each corner on the schematic, the worse of the I and Q channels (both read the same). The drawn devices come to 20,900 µm² (gates 900, resistor bodies 1,000, capacitor plates 19,000, of which Cf is 17,700), which leaves about 9,000 µm² of the 0.03 mm² budget for spacing, guard rings and wiring.

## Demodulator benches on the whole macro

**Run time of the transistor-level LO.** The demod bench reads the whole macro for about 105 µs, 56 µs of it with DCLK at 8 MHz, and the impedance bench about 100 µs with DCLK at 800 kHz. The impedance bench took 28 minutes at tt, and the demod bench was stopped by signoff's 30-minute time-out at tt before it finished (both with the three blocks extracted, on a machine shared with other runs). A 4 µs piece of the impedance run gave 10 time steps per 100 ns between DCLK edges and 200 to 300 steps at each edge, where the 18 flops of the logic block switch, at about 60 ms a step for the 2,050 devices of the macro. KLU, a chgtol of 1e-15 and a trtol of 20 each cut the time of that piece by only 12 to 20% (125 s without them, one run each on the shared machine). Five corners of these benches, and a fault that reruns one of them, can't fit a CI under 30 minutes, so they are not yet in signoff/coquia.toml and their rows stand in signoff/pending. At tt the impedance bench read a magnitude error of 0.080% and a phase error of 0.095°. cfia_demod alone is held to the same limits at every corner by the demod_block bench, and its op-amps' loops by the demod_loop bench.
