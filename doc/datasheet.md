<!-- The part between the "generated part" markers is written by make datasheet (datasheet/table.py); the rest is written by hand. -->
# Coquia datasheet

Coquia is an instrumentation amplifier hard macro for IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. It reads the voltage between the two sensing electrodes of a tetrapolar bioimpedance probe, amplifies it by 50 V/V from 1 kHz to beyond 1.2 MHz and drives it differentially into 2 pF on each output, centred on the system's electrode bias VCM. A test mode lets a production tester prove the whole analog path on the die without the probe.

The input stage is a local current-feedback loop. A PMOS pair takes the two inputs, the degeneration resistor R1 sits between its sources, and a loop amplifier drives a feedback pair so that the input voltage appears across R1. Replicas of the feedback pair copy the signal current into a fully differential transresistance stage, and R2 (26 units of the R1 resistor) sets the gain. The design follows the local-feedback amplifier analysed in chapter 4 of E. E. Hernández Sanabria, "Design of an instrumentation amplifier in CMOS technology for the application of electrical bioimpedance spectroscopy" (master's thesis, Universidad Industrial de Santander, 2018).

## Block diagram

```
 INP_PAD ──[pad sw]──┬── INP ──┐                 O1,O2                  ┌──► OUTP
 INN_PAD ──[pad sw]──┼── INN ──┤ cfia_input ───────────► cfia_output ───┼──► OUTN
 TONE_P ──99R──TP──1R──VCM     │ current-feedback  RM    replicas, TIA, │
 TONE_N ──99R──TN──1R──VCM     │ input stage     ──────► R2||C2 a side  │
   TP,TN ──[tone sw]──► INP,INN                              ▲ CMC      │
   VCM ──[short sw]──► INP,INN                      cfia_cmfb ◄─────────┘
 TEST, TCK ──► cfia_seq ──► pad_req, tone_req, short_req ──► cfia_testnet (interlocked drivers)
 cfia_bias ──► VBN, VBP to every block
```

| Block | Contents |
|---|---|
| cfia_bias | beta-multiplier bias with its start-up branch |
| cfia_input | input pair, feedback pair, R1 in four units with its midpoint RM, loop amplifier, compensation (drawn in Magic, see Layout) |
| cfia_output | replicas with their cascodes and the loop that holds the cascodes' source at RM, fully differential op-amp, R2 and C2 |
| cfia_cmfb | output common-mode feedback to VCM |
| cfia_testnet | pad, tone and short switches, the two 1:100 rppd dividers and the interlocked switch drivers |
| cfia_seq | test sequencer, synthesised, placed and routed in kit standard cells by the stock OpenROAD flow |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V, 1.08 to 1.32 V |
| VSS | supply | ground |
| INP_PAD, INN_PAD | analog in | sensing electrodes, through off-chip blocking capacitors; the probe network biases them at VCM |
| VCM | analog in | electrode bias from the system (0.4 V nominal), always present; sets the output common mode and biases the inputs in the test states |
| TONE_P, TONE_N | analog in | tester tone, divided by 100 onto the inputs in TONE; hold at VCM outside test |
| TEST | digital in | high opens the pad switches and releases the sequencer; weak on-chip pull-down |
| TCK | digital in | tester clock; each rising edge steps the sequencer |
| OUTP, OUTN | analog out | differential output around VCM, rated for 2 pF each |

## Operation

In normal use TEST is low. The sequencer is then held in NORMAL, the pad switches are on, and the macro amplifies the probe signal continuously. The electrodes must be coupled through blocking capacitors with a bias path to VCM, as in the probe model below, because the inputs carry no DC path of their own.

For production test the tester raises TEST, which opens the pad switches at once. The first two rising edges of TCK pass TEST through a two-flip-flop synchroniser, the third enters TONE, and each further edge steps GAP, SHORT, GAP, TONE and so on. TEST low returns the sequencer to NORMAL asynchronously. From TEST rising until TONE every switch is open, as in GAP, so the tester should clock the three TCK edges without pausing.

| State | Pad switches | Tone switches | Short switches | Used for |
|---|---|---|---|---|
| NORMAL | on | off | off | probe measurement |
| GAP | off | off | off | break before make, with INP and INN floating, so keep it short |
| TONE | off | on | off | gain of the whole path with the tester tone divided 1:100 |
| SHORT | off | off | on | offset and noise with the inputs tied to VCM |

TEST may change only while TCK is low, and at least half a TCK period before the next rising edge. A TCK edge that meets TEST rising is not counted, so a tester that moves TEST and TCK on the same timing edge lands one state late. With the rule kept, TONE always comes on the third rising edge after TEST rises. The switch drivers in cfia_testnet are interlocked in transistors, so a pad gate rises only after both test gates have fallen, and the other way round.

## Conditions

Every figure below comes from ngspice with the kit's models, through signoff (`signoff sim`), at the five corners of the specification:

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss_cold | slow | 1.08 V | 0 °C | wcs |
| ss_hot | slow | 1.08 V | 85 °C | wcs |
| ff_cold | fast | 1.32 V | 0 °C | bcs |
| ff_hot | fast | 1.32 V | 85 °C | bcs |

The macro is driven from the tissue through the probe model of benches/probe.spice (each sensing electrode 1 kΩ of spreading resistance in series with 100 nF of double layer shunted by 1 MΩ, a 1 µF blocking capacitor, 1 MΩ to VCM and 2 pF on the pad). VCM is 0.4 V through 100 Ω, the supply has 0.2 Ω in series, and each output carries 2 pF. In the noise runs the probe's resistors are noiseless, so the noise is the macro's own. Mismatch samples are the fixed seeds 1 to N of `signoff sim --samples N`.

The netlist of every figure is marked E or S. E has the drawn blocks cfia_input and cfia_cmfb as their extracted layouts (capacitance only) with each drawn n-well's junction added, every other block as its xschem schematic with estimated wire loads, and the sequencer as its routed netlist of kit cells. S differs only in that every analog block is its schematic. It is used by the margins run alone, which probes devices inside the drawn blocks, and extraction renumbers those. The THD rows of the VCM range (step vcm_thd) were run on this E. The other rows were made before cfia_cmfb was drawn, with that block as its schematic and no n-well junctions. datasheet/datasheet.toml now extracts cfia_output too, with the floating rppd bodies dropped and the fingers merged as in signoff/coquia.toml, and no row has been made on that netlist yet: every row moves to it when the datasheet is next made. The sign-off figures on that netlist are in the README. The spectroscopy sweep names its own netlist (model or extracted) in its CSV.

Runs are named by their bench. A plain name is a bench of signoff/coquia.toml (benches/NAME.spice with its post script in measure/). A name that starts with "ds" is a deck of the datasheet's own configuration, datasheet/datasheet.toml (datasheet/NAME.spice, measured by `python3 -m datasheet.measure NAME`). The margins run is benches/margins.spice with its post script in measure/, run under datasheet/datasheet.toml. Each run belongs to a step of `make datasheet` (doc/datasheet.mk), one `signoff sim` with its own folder under build/datasheet, and the VCM range's rows name their step.

| Run | What it runs |
|---|---|
| ac | AC gain through the probe, operating point, saturation margins |
| noise | .noise from 1 kHz to 1.3 MHz |
| testpath | probe tone in NORMAL against the tester tone in TONE, transient |
| system | whole circuit from the supply ramp, sequencer acting through GAP, TONE and SHORT and back |
| stability | loop gain of each feedback loop, opened by double injection |
| startup | bias, replicas and output common mode after 1 µs and 1 ms supply ramps |
| ds response | AC gain and phase from 100 Hz to 100 MHz with the tissue driven ±0.5 V, the current into each pad, and the 10 kHz gain with VCM stepped from 0.05 to 0.85 V in 50 mV steps |
| ds noise | .noise from 100 Hz to 10 MHz |
| ds cmrr | differential and common-mode AC gain from 100 Hz to 10 MHz, output offset at the operating point |
| ds imbalance | CMRR at 100 kHz and 1 MHz with one electrode's spreading resistance and double layer scaled by 1 + x |
| ds psrr | AC from the VDD pin to the differential output and to the output common mode |
| ds thd | 100 kHz sine of a given peak, 30 µs, THD over the last two periods, without and then with a 50 mV common-mode tone in phase at the same frequency |
| margins | saturation margin (\|Vds\| − vdss) of every device that must be saturated at the operating point, the input stage's own devices included |
| ds states | supply power in each state, with the sequencer stepped by TCK and TCK low while each state is measured |

## Electrical characteristics

Min and max are taken over the five corners, each with the corner that sets it, and Typ is the tt run. Limits of the specification are not repeated here. The CMRR of the mismatch samples is read from AC runs. On the 30 samples of the crossing run at ss_cold (cmrr bench, make crossings, with the sequencer as its synthesised netlist), the AC reading and the transient reading of the 50 mV tone differed by at most 0.7 dB.

<!-- begin generated part: make datasheet writes it from build/datasheet (datasheet/table.py), do not edit by hand -->

### Over the five corners

| Parameter | Min | Typ (tt) | Max | Unit | Run | Netlist |
|---|---|---|---|---|---|---|
| Differential gain at 10 kHz | 49.75 (ss_hot) | 49.95 | 50.06 (ff_cold) | V/V | ac, 5 corners | E |
| −3 dB bandwidth | 2.31 (ss_cold) | 2.96 | 3.81 (ff_cold) | MHz | ac, 5 corners | E |
| Gain peaking over the 10 kHz gain | 0.0000 (ff_cold) | 0.0000 | 0.0001 (ss_cold) | dB | ac, 5 corners | E |
| Phase at 1 MHz | −37.3 (ss_cold) | −29.0 | −22.8 (ff_hot) | ° | ds response, 5 corners | E |
| Output common mode (VCM at 0.4 V) | 0.402 (ss_cold) | 0.403 | 0.405 (ff_hot) | V | ac, 5 corners | E |
| Input noise density at 1 kHz | 76.6 (ss_cold) | 84.3 | 99.3 (ff_hot) | nV/√Hz | noise, 5 corners | E |
| Input noise density at 100 kHz, pad switches included | 12.1 (ff_cold) | 13.1 | 15.0 (ss_hot) | nV/√Hz | noise, 5 corners | E |
| Input noise density at 1 MHz | 9.4 (ff_cold) | 10.5 | 12.1 (ss_hot) | nV/√Hz | noise, 5 corners | E |
| Integrated input noise, 1 kHz to 1.2 MHz | 11.98 (ff_cold) | 13.12 | 15.05 (ss_hot) | µV rms | noise, 5 corners | E |
| Integrated input noise, 100 Hz to 1.2 MHz | 12.57 (ff_cold) | 13.73 | 15.71 (ss_hot) | µV rms | ds noise, 5 corners | E |
| THD, 6.36 mV peak at 100 kHz | −82.7 (ff_cold) | −81.6 | −75.1 (ss_cold) | dBc | ds thd, 5 corners | E |
| THD, the same with a 50 mV common-mode tone at 100 kHz | −67.4 (ss_cold) | −65.0 | −51.9 (ff_hot) | dBc | ds thd, 5 corners | E |
| Test-path gain × 100 over direct-path gain | 1.0002 (ff_hot) | 1.0006 | 1.0007 (ss_cold) |  | testpath, 5 corners | E |
| Whole-circuit gain from power-up, sequencer acting | 49.71 (ss_hot) | 49.92 | 50.04 (ff_cold) | V/V | system, 5 corners | E |
| TONE reading over probe gain | 1.0005 (ff_cold) | 1.0006 | 1.0007 (ss_cold) |  | system, 5 corners | E |
| Smallest gap between a pad gate and a test gate | 0.64 (ff_cold) | 0.89 | 1.49 (ss_hot) | ns | system, 5 corners | E |
| Recovery of the probe tone to within 5% after TEST falls at a zero crossing of the tone | 0.000 (ff_cold) | 0.003 | 0.028 (ss_cold) | µs | system, 5 corners | E |
| Settling after the supply ramp ends (1 µs and 1 ms ramps) | 0.00 (ff_hot) | 0.28 | 0.74 (ss_cold) | µs | startup, 5 corners | E |
| Output common mode settled after a 1 µs ramp, from its start | 0.92 (ff_hot) | 1.28 | 1.74 (ss_cold) | µs | startup, 5 corners | E |
| Phase margin, input loop | 52.9 (ff_hot) | 61.8 | 70.2 (ss_cold) | ° | stability, 5 corners | E |
| Phase margin, output op-amp loop | 66.9 (ff_hot) | 70.2 | 71.3 (ss_cold) | ° | stability, 5 corners | E |
| Phase margin, CMFB loop | 73.7 (ff_hot) | 76.4 | 77.0 (ss_cold) | ° | stability, 5 corners | E |
| Phase margin, cascode driver loop | 82.4 (ff_cold) | 84.1 | 86.0 (ss_hot) | ° | stability, 5 corners | E |
| Input loop gain T at 10 kHz | 31.9 (ss_cold) | 37.2 | 40.1 (ff_cold) |  | stability, 5 corners | E |
| Power, NORMAL | 0.562 (ss_cold) | 0.939 | 1.703 (ff_hot) | mW | ds states, 5 corners | E |
| Power, GAP held for 5 µs | 0.562 (ss_cold) | 0.939 | 1.703 (ff_hot) | mW | ds states, 5 corners | E |
| Power, TONE | 0.562 (ss_cold) | 0.939 | 1.703 (ff_hot) | mW | ds states, 5 corners | E |
| Power, SHORT | 0.562 (ss_cold) | 0.939 | 1.703 (ff_hot) | mW | ds states, 5 corners | E |
| Lowest VCM with the gain within 46 to 54 V/V | 0.100 (ss_cold) | 0.150 | 0.300 (ff_hot) | V | ds response, 5 corners | E |
| Highest VCM with the gain within 46 to 54 V/V | 0.600 (ss_cold) | 0.750 | 0.850 (ff_cold) | V | ds response, 5 corners | E |
| INP_PAD conductance at 100 kHz | −0.063 (ss_cold) | −0.040 | −0.011 (ff_hot) | µS | ds response, 5 corners | E |
| INP_PAD capacitance at 100 kHz | 0.278 (ss_cold) | 0.318 | 0.399 (ff_hot) | pF | ds response, 5 corners | E |
| INP_PAD conductance at 1 MHz | −6.22 (ss_cold) | −4.17 | −2.77 (ff_hot) | µS | ds response, 5 corners | E |
| INP_PAD capacitance at 1 MHz | 0.379 (ff_cold) | 0.380 | 0.443 (ss_cold) | pF | ds response, 5 corners | E |
| INN_PAD conductance at 100 kHz | −0.035 (ss_cold) | −0.023 | 0.002 (ff_hot) | µS | ds response, 5 corners | E |
| INN_PAD capacitance at 100 kHz | 1.562 (ff_hot) | 1.657 | 1.832 (ss_cold) | pF | ds response, 5 corners | E |
| INN_PAD conductance at 1 MHz | −3.42 (ss_cold) | −2.52 | −1.76 (ff_hot) | µS | ds response, 5 corners | E |
| INN_PAD capacitance at 1 MHz | 1.578 (ff_hot) | 1.695 | 1.917 (ss_cold) | pF | ds response, 5 corners | E |

The system bench lowers TEST at a zero crossing of the probe tone and from SHORT, where the output already sits near zero. At any other phase the output must first settle to the tone, which takes longer.

In GAP every switch is open and INP and INN float, and leakage moves them away from VCM. A tester should neither wait nor measure supply current in GAP.

### Mismatch, imbalance and amplitude

| Parameter | Value | Unit | Run | Netlist |
|---|---|---|---|---|
| CMRR at 1 MHz (AC), worst of 30 mismatch samples | 85.6 (sample 28); best 116.1 | dB | ds cmrr, tt, samples 1 to 30 | E |
| CMRR at 100 kHz (AC), worst of 30 mismatch samples | 85.5 (sample 3); best 116.3 | dB | ds cmrr, tt, samples 1 to 30 | E |
| Untrimmed input offset, standard deviation of 30 samples | 424 | µV | ds cmrr, tt, samples 1 to 30 | E |
| Untrimmed input offset, largest | −911 (sample 11) | µV | ds cmrr, tt, samples 1 to 30 | E |
| PSRR, differential output, input-referred, 1 kHz, worst of 5 samples | 73.7 (sample 3) | dB | ds psrr, tt, samples 1 to 5 | E |
| PSRR, differential output, input-referred, 100 kHz, worst of 5 samples | 73.7 (sample 3) | dB | ds psrr, tt, samples 1 to 5 | E |
| PSRR, differential output, input-referred, 1 MHz, worst of 5 samples | 73.8 (sample 3) | dB | ds psrr, tt, samples 1 to 5 | E |
| PSRR, differential output, input-referred, 10 MHz, worst of 5 samples | 62.0 (sample 4) | dB | ds psrr, tt, samples 1 to 5 | E |
| Supply rejection to the output common mode, 1 kHz, worst of 5 samples | 41.7 (sample 2) | dB | ds psrr, tt, samples 1 to 5 | E |
| Supply rejection to the output common mode, 100 kHz, worst of 5 samples | 41.7 (sample 2) | dB | ds psrr, tt, samples 1 to 5 | E |
| Supply rejection to the output common mode, 1 MHz, worst of 5 samples | 40.2 (sample 2) | dB | ds psrr, tt, samples 1 to 5 | E |
| Supply rejection to the output common mode, 10 MHz, worst of 5 samples | 28.3 (sample 2) | dB | ds psrr, tt, samples 1 to 5 | E |
| CMRR at 100 kHz, one electrode's impedance scaled by +1% | 94.3 | dB | ds imbalance, tt, nominal devices | E |
| CMRR at 1 MHz, one electrode's impedance scaled by +1% | 75.7 | dB | ds imbalance, tt, nominal devices | E |
| CMRR at 100 kHz, one electrode's impedance scaled by −1% | 94.8 | dB | ds imbalance, tt, nominal devices | E |
| CMRR at 1 MHz, one electrode's impedance scaled by −1% | 76.3 | dB | ds imbalance, tt, nominal devices | E |
| CMRR at 100 kHz, one electrode's impedance scaled by +10% | 74.5 | dB | ds imbalance, tt, nominal devices | E |
| CMRR at 1 MHz, one electrode's impedance scaled by +10% | 56.0 | dB | ds imbalance, tt, nominal devices | E |
| CMRR at 100 kHz, one electrode's impedance scaled by −10% | 74.6 | dB | ds imbalance, tt, nominal devices | E |
| CMRR at 1 MHz, one electrode's impedance scaled by −10% | 56.1 | dB | ds imbalance, tt, nominal devices | E |
| Largest input peak at 100 kHz for −40 dBc THD, tt | 20.7 | mV | ds thd, tt, 7 amplitudes | E |
| The same with a 50 mV common-mode tone, tt | 20.6 | mV | ds thd, tt, 7 amplitudes | E |
| Largest input peak at 100 kHz for −40 dBc THD, ss_cold | 20.3 | mV | ds thd, ss_cold, 5 amplitudes | E |
| The same with a 50 mV common-mode tone, ss_cold | 20.3 | mV | ds thd, ss_cold, 5 amplitudes | E |

### VCM range

| Condition at every corner | Lowest VCM (V) | Highest VCM (V) | Run | Netlist |
|---|---|---|---|---|
| Gain at 10 kHz within 46 to 54 V/V | 0.30 (ff_hot) | 0.60 (ss_cold) | ds response, step response, 5 corners, VCM 0.05 to 0.85 V in 50 mV steps | E |
| Every device saturated (smallest margin above 0 mV) | 0.30 (end of the sweep) | 0.50 (ss_hot fails at 0.55 V, xin.xms1 −23.6 mV) | margins, step vcm_margins, 5 corners, VCM 0.30 to 0.60 V in 50 mV steps | S |
| THD with the 50 mV common-mode tone, −40 dBc or better | 0.35 (ff_hot fails at 0.30 V, −26.7 dBc) | 0.50 (ss_cold fails at 0.55 V, −32.4 dBc) | ds thd, step vcm_thd, 5 corners, VCM 0.30 to 0.60 V in 50 mV steps | E |
| THD with the 50 mV common-mode tone, −50 dBc or better | 0.40 (ff_hot fails at 0.35 V, −40.8 dBc) | 0.45 (ss_cold fails at 0.50 V, −48.2 dBc) | ds thd, step vcm_thd, 5 corners, VCM 0.30 to 0.60 V in 50 mV steps | E |

At ff_cold, ff_hot the gain holds up to an end of the ds response sweep, so its own range may extend beyond it there.

<!-- end generated part -->

The electrode bias VCM sets the common mode of the input stage, and with it how the supply's headroom is shared out there. The sources S1 and S2 sit at VCM plus Mi's Vsg, which must leave Ms its knee under VDD, and the drains D1 and D2 sit at Md's Vgs, which must leave Mi its knee. The top of the range is set at the slow corners, where VDD is 1.08 V and the thresholds are highest. At 0.55 V Ms (xin.xms1 and xms2) leaves saturation at ss_cold and at ss_hot. Its replica M13 and the op-amp tail M31 in cfia_output share that headroom, and they leave saturation at ss_hot too and keep 1.1 and 5.0 mV at ss_cold. The bottom is set at ff_hot, where Md carries the most current. There Mi (xin.xmi1 and xmi2) keeps 66.6 mV at 0.35 V and 17.9 mV at 0.30 V (margins, step vcm_margins, schematic).

The 50 mV common-mode tone moves the sources with it, so Ms needs room for the tone's crest and Mi for its trough on top of the operating point's margin. THD under the tone therefore holds over a narrower range than saturation does. At ss_cold, for example, Ms keeps 36.9 mV at 0.50 V and every device is saturated, and yet THD with the tone misses −50 dBc there. A system that biases the electrodes anywhere from 0.35 to 0.50 V meets the specification's −40 dBc with the tone at every corner, and the nominal 0.40 V is the lowest step of the −50 dBc range. Without the tone THD stays at −47.2 dBc or better over the whole sweep (ss_cold at 0.60 V, ds thd, step vcm_thd). The thd bench, whose window runs from 20 to 80 µs, gave the same THD with the tone to 0.01 dB at ff_hot with VCM at 0.35 V and at ss_cold with VCM at 0.50 V (`signoff sim crossings/crossings.toml thd --samples 0`, netlist E).

The pad admittance is the current that the macro itself draws from each pad under the differential drive, over the pad's voltage, and leaves out the probe's own 2 pF. Its real part is negative at 1 MHz, because D2 swings about twice the input and couples back through the gate-drain capacitance of the input pair. It is harmless with electrodes of a few kΩ, and spreading resistances up to 100 kΩ a side gave no peaking and no ringing (ac and step benches at the five corners, schematic netlist, recorded in doc/design_notes.md). The two pads differ, since only INN's device sees the swing of D2 on its drain, so a system that relies on matched pad loading must allow for the difference.

The untrimmed input offset is the output offset at the operating point over the 10 kHz gain. It is referred to the inputs and comes mostly from the mismatch of the input stage. Each output must leave room for it around VCM.

## Curves

Each plot is made by `make datasheet` from the runs named under it.

![Gain and phase](datasheet_gain.png)

Differential gain and phase from the tissue to the output, ds response at the five corners, netlist E. The dotted lines mark 46 and 54 V/V.

![Input noise](datasheet_noise.png)

Input-referred noise density with the pad switches included, ds noise at the five corners, netlist E. The legend gives each corner's noise integrated from 1 kHz to 1.2 MHz.

![CMRR](datasheet_cmrr.png)

Left, CMRR against frequency on the 30 mismatch samples of ds cmrr at tt, netlist E, with the worst at 1 MHz drawn black. Note that a sample number names a seed, not a die. The draws are dealt to the devices in netlist order, so a seed is only comparable between runs of the same netlist. With the sequencer's synthesised netlist, which has fewer cells than the routed one, the worst seed at tt was sample 19. With the routed netlist it is sample 28, in ds cmrr as in the cmrr bench (`signoff sim signoff/coquia.toml cmrr --corner tt --samples 30`, 85.63 dB). Right, CMRR at 100 kHz and 1 MHz against the imbalance between the electrodes, ds imbalance at tt with nominal devices, netlist E. The positive electrode's spreading resistance and double layer are scaled by 1 + x. At 1 MHz the spreading resistance and the capacitance at each pad form a divider, and an imbalance between the two dividers turns common mode into a differential signal. The system's own electrode match therefore sets the CMRR as soon as it is worse than about 1% (the table gives the figures at ±1% and ±10%).

![THD](datasheet_thd.png)

THD of the differential output against the input peak at 100 kHz, without and with a 50 mV common-mode tone in phase at the signal's frequency, ds thd at tt and ss_cold, netlist E. The dotted lines mark −40 dBc and the 6.36 mV peak of the specification's row.

![PSRR](datasheet_psrr.png)

Supply rejection against frequency on mismatch samples 1 to 5, ds psrr at tt, netlist E. The differential figure is referred to the input (differential gain over the gain from VDD to the differential output), and the common-mode figure is the attenuation from VDD to the output common mode.

![Spectroscopy sweep](datasheet_sweep.png)

Impedance magnitude read through the macro over the Cole tissue model from 1 kHz to 10 MHz, against the tissue's true impedance, from build/sweep/sweep.csv of `make sweep` (netlist model or extracted, as each point's legend says), and the magnitude error of each reading. doc/sweep.md records that run and the tissue model. Only two of the Cole values come from a document, and the others are assumptions, so the sweep shows the macro's reading error and not a diagnosis.

## Layout

The input stage is drawn by layout/cfia_input.tcl with the kit's Magic generators and is placed as a hard block. Its matched pairs are common-centroid with dummies at both ends, and R1 sits on the symmetry axis. doc/design_notes.md gives its floorplan and the balance of its wiring capacitance.

![Input stage layout](cfia_input_layout.png)

## Building the datasheet

`make sweep` must have written build/sweep/sweep.csv, and then `make datasheet` runs every step above with `signoff sim -j 2` into build/datasheet, writes the plots into doc/ and rewrites the generated part of this file. `make datasheet` is not part of CI. Each step keeps its log, its command and its time in build/datasheet (STEP.log, STEP.args, STEP.time), and a step that is already up to date against its decks and netlists is not run again.
