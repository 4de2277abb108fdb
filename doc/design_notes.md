# Design notes

Each entry is a failure met while the first cut was brought up, with its cause and its fix. Figures name the run that made them. "Scratch" means a block bench with ideal bias and drive around the netlisted schematic, which is not kept in the project.

## Input stage (cfia_input)

**A's tail in triode.** With Md at 18u/4u, D1 sat at 0.415 V and M3 took 0.27 V of Vgs, so the tail NMOS kept only 0.146 V and carried 81 µA instead of 100 µA (scratch, tt). Md is now 16u/4u and M3/M4 are 150u/1u at gm/ID 25, which gives the tail 0.21 V at tt and 0.175 V at ss_cold.

**Loop gain falls when hot.** With Md at 10u/4u and M3 at 50u, T at 10 kHz dropped to 11.4 at ff_hot, because Mi's output conductance roughly doubles with temperature while a high D1 left Mi only 0.17 V. Lowering D1 and raising the gm of M3/M4 brought T to 21.2 at ff_hot, 23.1 at tt and 85 °C and 24.7 at ss_hot (scratch, replica drains at S). That is under the design target of 25 on the block bench, but in the whole macro the stability bench reads T between 27.0 (ff_hot) and 33.5 (ff_cold), so the sizes are kept. Md at 6 µm length gave T = 22.9 at ff_hot and was not taken, because the 4 µm length comes from the flicker and loop-gain budget.

**CN on the wrong node.** D1 already carries the two Md gates, so a balancing gate capacitor on D1 made the imbalance worse. CN sits on D2, which cuts the common-mode feedthrough at 1 MHz from 2.9e-4 to 6.8e-6 V/V at the input (scratch, tt). A width sweep put the best CN at 4/3 of Md, as expected.

**Zero-current state.** From D1 = D2 = 0 V the stage stayed at 1.2 nA a branch for 30 µs at ss_cold with no start-up branch (scratch, `.ic`). MK1 and MK2 now pull O1 and O2 down equally while D1 or D2 is low, and MK3 and MK4 turn them off. The replica current reaches 99% in 86 ns at tt and 230 ns at ss_cold, and the branch is left with 4 pA to 6 nA of leakage per side.

## Output stage and CMFB (cfia_output, cfia_cmfb)

**Op-amp tail in triode.** A tail mirrored from VBP had only 0.185 V at ss_cold against a 0.29 V knee (gm/gds of 1.8). The tail is now mirrored from VBN through a local PMOS diode at gm/ID 20 and L = 3 µm, which keeps 0.19 V against a 0.11 V knee at ss_cold.

**Positive inner loop behind the CMFB.** The CMFB loop read −180° at DC when opened at CMC. The output common mode moves VG through R2, VG moves the op-amp's tail node, and the tail's output conductance times the first stage's common-mode gain closed a positive loop with a gain of 4.6 at tt and 58 at ss_cold. The saturated tail above and the CMD diode loads bring that inner loop to 0.22, 0.47 and 0.13 at tt, ss_cold and ff_hot.

**Latched outputs at ss_cold.** With both outputs at 1.07 V, VG cuts off the PMOS pair, the first-stage outputs float low and the drivers stay off. M27 and M28 inject 5.8 µA into each first-stage output, which is mirrored into about 90 µA of driver current against the 80 µA sources, so the state can't hold.

**Output common mode off VCM.** The loads, the CMFB diode and the drivers had different finger widths, so the narrow-width threshold shift moved their current ratios and the output common mode sat 9 to 20 mV off VCM. Every device of that set now has 2 µm fingers, and the error is 2 mV at tt and 8 mV at ff_hot (scratch).

**Current budget.** The output stage draws 371 µA at tt against 350 µA, because of the local tail bias and the two pull-ups. The macro is still at 0.725 mW (power bench, tt, schematic).

## Bias (cfia_bias)

The beta-multiplier starts on its own in these models: with the kick device removed and the core forced off, it still reached 9.5 µA in 87 ns. The start-up branch is therefore not exercised by any simulation here and is kept for silicon, where a zero-current state can hold. The core current follows the constant-gm law from 7.2 µA at ss_cold to 15.4 µA at ff_hot.

## Test network and sequencer (cfia_testnet, cfia_seq)

**Weak pad switches.** An 18 µm pad switch gave 460 Ω at ss_cold with 0.45 V on the signal, because of the slow threshold and the body effect. The switch is now 63 µm in 7 fingers, 110 Ω at the same point (scratch).

**Break-before-make sensing.** A skewed inverter can't trip near 10% of VDD, so the interlock senses each gate at 0.36 to 0.46 V and gets its margin from strong gate pull-downs and a weak, slow sensing PMOS. The smallest gap is 0.62 ns at ff_cold (scratch) and 0.90 ns in the system bench at tt. It must be checked again after extraction.

**Pad request on the first edge.** A request that falls the instant TEST rises needs a flip-flop with both set and clear, and the kit's only one is a scan flop marked dont_use. pad_req therefore falls on the first TCK edge, and the test network opens the pads from TEST directly, 0.59 ns after TEST rises at tt.

**Synthesis.** `check -assert` reported the requests as undriven while the kit cells were blackboxes with no pin directions, so the script reads the Liberty with `-lib` before mapping. `dfflibmap` first chose the single-output dfrbpq, which put an inverter behind the set-type pad_req, so that cell is excluded and pad_req comes from the Q_N of a dfrbp.

## Benches

**Timestep too small.** The startup and system benches stopped with 'timestep too small' on the supply node during the 1 µs ramp and at the SHORT transition, at ngspice's default tolerance. Every run now uses `method=gear reltol=1e-4`, set once in signoff/coquia.toml. The testpath bench at ff_cold and ff_hot and the system bench at ss_cold and ff_hot still stopped on TCK and TEST edges. A 1 nF decoupling capacitor on the bench supply did not help, nor did the trapezoidal method or a tighter abstol or vntol alone. The gate charges of the sequencer's small devices lie below ngspice's default charge tolerance, and `chgtol=1e-16` cleared every case, at about 25% more run time.

**Operating point by transient fallback.** The stability bench at ff_cold and one CMRR sample (seed 27) failed gmin and source stepping, so ngspice took a transient operating point. With the 1 MΩ and 1 µF of the probe, that left the inputs at 0.165 V instead of 0.4 V, and the stability bench read an input loop gain of 10 instead of about 30. Raising the Newton iteration limit to 1000 (`itl1`) lets the direct solution converge in both cases.

**Loop gain of unequal halves.** A differential probe that injects equal and opposite signals at both breaks of the input loop read a loop gain of 783 with −177° at 10 kHz (scratch, ss_cold), because the halves are not equal (D1 is a diode, D2 is not). The stability bench opens each break alone, solves the loop-gain matrix with the loading at the breaks, and takes the phase margin of the worst eigen-loop.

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

With CMC held at AC ground by a 1 F capacitor (a trial at tt, not kept), the same break reads a gain of 7.3 at −180° at DC. Without the CMFB, the output common mode moves VG, the op-amp's tail and the first stage's common mode in a positive loop, as found earlier behind the CMFB. The CMFB must therefore be up whenever the op-amp is. At ss_cold with VCM at 0.50 V this inner loop makes the CMFB break itself read −180° at DC with a gain of 163 (the op-amp tail M31 keeps 26 mV of margin there), and the stability bench refuses to give a margin. The startup bench at the same point settles the output common mode at 0.498 V, so the closed circuit holds, but its margin is not shown by a single break.
