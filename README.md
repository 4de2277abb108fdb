# Coquia

Coquia is a current-feedback instrumentation amplifier hard macro for IHP SG13G2 (sg13_lv devices, 1.2 V supply). It amplifies the voltage between the two sensing electrodes of a tetrapolar bioimpedance probe by 50 V/V from 1 kHz to beyond 1.2 MHz and drives it differentially into 2 pF a side, with the output common mode at VCM (0.4 V). A test mode lets a production tester prove the analog path on the die: the pads are opened, and the tester's tone enters through on-chip 1:100 rppd dividers, or the inputs are shorted to read offset and noise.

The input stage is a local current-feedback loop. A PMOS pair Mi with the degeneration resistor R1 between its sources is held at equal currents by a loop amplifier that drives the feedback pair Ms, so the input voltage appears across R1. Cascoded replicas of Ms copy the signal current I0 ± vin/R1 into the virtual grounds of a fully differential transresistance stage, whose R2 (26 units of the R1 resistor) sets the gain G = 2·(R2/R1)·T/(1+T).

The replicas must see the same drain voltage as Ms, whose drains S1 and S2 follow the input common mode. R1 is therefore built from four R units around a midpoint RM, which sits at the common mode of S1 and S2, and a small loop in cfia_output (an NMOS pair, a PMOS mirror and a source follower) drives the replica cascodes' gates so that their common source follows RM. Without it, a common-mode tone at the signal's frequency modulates the copy ratio, and THD with a 50 mV tone was −42.5 dBc at ss_cold. The loop reads RM through one small gate, so it puts no load on INP and INN. The design follows the local-feedback amplifier analysed in chapter 4 of E. E. Hernández Sanabria, "Design of an instrumentation amplifier in CMOS technology for the application of electrical bioimpedance spectroscopy" (master's thesis, Universidad Industrial de Santander, 2018), moved to a single 1.2 V supply.

```
 INP_PAD ──[pad sw]──┬── INP ──┐                 O1,O2                  ┌──► OUTP
 INN_PAD ──[pad sw]──┼── INN ──┤ cfia_input ───────────► cfia_output ───┼──► OUTN
 TONE_P ──99R──TP──1R──VCM     │ Mi Md Ms R1 CN A  RM    replicas, TIA, │
 TONE_N ──99R──TN──1R──VCM     │                ──────►  R2||C2 a side, │
                               │                         cascode driver │
   TP,TN ──[tone sw]──► INP,INN                              ▲ CMC      │
   VCM ──[short sw]──► INP,INN                      cfia_cmfb ◄─────────┘
 TEST, TCK ──► cfia_seq ──► pad_req, tone_req, short_req ──► cfia_testnet (interlocked drivers)
 DCLK, DEMOD, POL ──► cfia_seq (cfia_lo) ──► LO_I, LO_IB, LO_Q, LO_QB ──┐
 OUTP, OUTN ──Rin──[LO switches]──► cfia_demod (two channels, Rf||Cf) ◄─┘ ──► IOUTP/N, QOUTP/N
 cfia_bias ──► VBN, VBP to every block
```

## Results

The figures below come from one run of .ci/run on a clean clone (`signoff run` on signoff/coquia.toml, signoff/coquia_input.toml, signoff/coquia_output.toml and signoff/coquia_cmfb.toml). The three drawn blocks, cfia_input, cfia_output and cfia_cmfb, run as their extracted layouts: Magic's netlist with capacitance only, without the floating rppd bodies whose capacitance the kit's model holds, and with each n-well's junction added (`make wells`). The sequencer runs as its routed netlist of kit cells, and cfia_bias and cfia_testnet as their schematics. Limits are the specification's. doc/datasheet.md gives the macro's characteristics at every corner with its main curves, and the four planted faults (tests/faults) are each caught by the row that the configuration names.

| Row | Limit | Worst figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| Differential gain at 10 kHz | 46 to 54 V/V | 49.75 V/V | ss_hot | ac | three drawn blocks extracted |
| −3 dB bandwidth | at least 1.2 MHz | 2.33 MHz | ss_cold | ac | three drawn blocks extracted |
| Input-referred noise at 100 kHz, switches included | at most 20 nV/√Hz | 15.0 nV/√Hz | ss_hot | noise | three drawn blocks extracted |
| CMRR at 1 MHz, 50 mV CM tone, worst of 30 mismatch samples | at least 70 dB | 80.0 dB on the samples, which run at tt alone; 75.9 dB at ss_cold in the model bench's AC runs | tt and ss_cold, sample 17 | cmrr; model | three drawn blocks extracted |
| CMRR at 1 MHz, stretch | at least 80 dB | 80.04 dB on the samples at tt; missed at ss_cold (75.9 dB) and ss_hot (76.3 dB) in the model bench's AC runs | tt, ss_cold and ss_hot, sample 17 | cmrr; model | three drawn blocks extracted |
| THD, 6.36 mV peak at 100 kHz | at most −40 dBc | −75.0 dBc | ss_cold | thd | three drawn blocks extracted |
| Test-path gain × 100 over direct-path gain | 0.97 to 1.03 | 1.0007 | ss_cold | testpath | three drawn blocks extracted |
| Power in normal mode | at most 1.2 mW | 0.939 mW | tt | power | three drawn blocks extracted |
| Whole circuit from power-up, sequencer acting | 46 to 54 V/V | 49.91 V/V | tt | system | three drawn blocks extracted |
| The same at every corner | 46 to 54 V/V | 49.71 V/V | ss_hot | system | three drawn blocks extracted |
| Phase margin, input loop | at least 45° | 52.5° | ff_hot | stability | three drawn blocks extracted |
| Phase margin, output op-amp loop | at least 45° | 62.8° | ff_hot | stability | three drawn blocks extracted |
| Phase margin, CMFB loop | at least 45° | 68.3° | ff_hot | stability | three drawn blocks extracted |
| Phase margin, cascode driver loop (project row) | at least 45° | 81.7° | ff_cold | stability | three drawn blocks extracted |
| Settling after 1 µs and 1 ms supply ramps: bias, replica gate drive, supply current and output CM | at most 50 µs | 0.80 µs after the ramp ends | ss_cold | startup | three drawn blocks extracted |
| Phase margin of the drawn input stage alone (coquia_input) | at least 45° | 52.7° | ff_hot | input_loop | cfia_input extracted, the rest schematic |
| Phase margin of the drawn output stage alone (coquia_output) | at least 45° | 63.5° | ff_hot | output_loop | cfia_output extracted, the rest schematic |
| Phase margin of the drawn CMFB alone (coquia_cmfb) | at least 45° | 73.6° | ff_hot | cmfb_loop | cfia_cmfb extracted, the rest schematic |
| Model bandwidth over transistor bandwidth | 0.9 to 1.1 | 0.941 (0.992 at ss_cold) | ff_cold | model | model against the transistors, three drawn blocks extracted |
| Failed checks of the sequencer's testbench | none | 0 | RTL and synthesised netlist | seqbench | logic |
| Outputs left unknown after reset | none | 0 | RTL and synthesised netlist | seqbench | logic |
| Detailed-routing violations of the sequencer | none | 0 | | flow | routed |
| Setup slack, 5% derate, TCK at 10 MHz, DCLK at 8 MHz and the 1 ns bound from DCLK to each LO | at least 0 ns | 0.280 ns | slow | flow | routed, extracted parasitics |
| Hold slack, 5% derate | at least 0 ns | 0.102 ns | fast | flow | routed, extracted parasitics |

The CMRR rows' 30 mismatch samples run at tt alone, and the cmrr bench reads each from the transient of the 50 mV common-mode tone. The slow corners' figures in those rows come from the model bench, which takes the same 30 samples through AC runs at every corner (the model table below) and reads 80.06 dB at tt.

Beside the rows, the same runs print the figures that the design review asked for:

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Input loop gain T at 10 kHz, lowest | 31.9 | ss_cold | stability |
| Virtual-ground common mode | 0.385 to 0.400 V | ff_cold to ss_hot | ac |
| Replica drain against Ms drain, largest | 17.1 mV | ff_hot | ac |
| Untrimmed input offset, 30 mismatch samples | 480 µV standard deviation, −1.31 mV largest (sample 17) | tt | cmrr |
| TONE reading over probe gain | 1.0005 to 1.0007 | every corner | system |
| Smallest gap between a pad gate and a test gate | 0.64 ns | ff_cold | system |
| Recovery of the probe tone to within 5% after TEST falls at a zero crossing of the tone, longest | 0.028 µs | ss_cold | system |

The drawn blocks' devices are renumbered by the extraction, so the ac bench now judges the saturation of the bias devices alone, and the margins of every device come from the margins bench on the schematic (`make crossings`, margins step). The schematics have not changed since its last run, which gave 53.1 mV at xin.xmt (ss_cold), but doc/crossings.md now holds only the strap step, so that figure is not in the current record.

The whole table, with every corner, is written to build/signoff/coquia/spec/table.md by each run. The crossings are run outside CI by `make crossings`. doc/crossings.md records its strap step on the current layout: with Magic's resistance extraction of all three drawn blocks the gain at 10 kHz is 49.72 to 49.97 V/V over the five corners. Its other steps (supply, temperature and passive crossings, the electrode bias at 0.35 and 0.50 V with THD under the tone, the mismatch samples at ss_cold and the schematic margins) were last run before cfia_output and cfia_cmfb were drawn, when every row was met there, and have not been run again on this netlist. The range of electrode bias over which the macro can be used is in doc/datasheet.md: every device stays saturated from 0.30 to 0.50 V, and THD under the 50 mV common-mode tone stays at −40 dBc or better from 0.35 to 0.50 V and at −50 dBc or better from 0.40 to 0.45 V (ds thd and margins at the five corners, cfia_input and cfia_cmfb extracted).

The synchronous demodulator is built as first-cut transistors: cfia_demod (schematic) and the LO, cfia_lo, in the logic block. DEMOD may change only while DCLK is low and at least half a DCLK period before its next rising edge. LO_I then first rises on the third rising DCLK edge after DEMOD rises, which is the phase reference, and LO_Q follows two DCLK periods later. POL takes effect on the third rising edge after it changes. cfia_demod alone meets its own rows at every corner (demod_block and demod_loop benches, schematic): phase error 0.18 to 0.29°, conversion at 1 MHz over 100 kHz 0.9992 to 1.0000, I/Q mismatch 0.01 to 0.03%, and phase margins above 78°. The whole-macro demod, impedance and DEMOD power benches are written (benches/demod.spice, benches/impedance.spice) but are not yet in the sign-off configuration, because one corner of the transistor-level LO at DCLK 8 MHz takes more than 30 minutes. The impedance bench read 0.080% and 0.095° at tt. Those rows stand in signoff/pending with their reasons, so `signoff run signoff/coquia.toml` ends in SIGNOFF OPEN, and that list is all that is open.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), ground |
| INP_PAD, INN_PAD | analog in | sensing electrodes, through off-chip blocking capacitors, biased at VCM by the probe network |
| VCM | analog in | 0.4 V electrode bias from the system; biases the inputs in the test states and sets the output common mode |
| TONE_P, TONE_N | analog in | tester tone, divided 1:100 onto the inputs in TONE |
| TEST | digital in | 1 opens the pad switches and enables the sequencer; weak on-chip pull-down |
| TCK | digital in | tester clock; each rising edge steps the sequencer |
| OUTP, OUTN | analog out | differential output, common mode VCM, 2 pF each |
| DCLK | digital in | eight times the excitation frequency (8 kHz to 8 MHz) |
| DEMOD | digital in | 1 runs the demodulator; 0 powers it down, resets the LO and parks IOUT and QOUT at VCM |
| POL | digital in | inverts both LOs, for the second of two reads whose difference cancels offset |
| IOUTP, IOUTN, QOUTP, QOUTN | analog out | I and Q around VCM, 2 pF each |

## Test mode

TEST low resets the sequencer asynchronously to NORMAL. TEST high opens the pad switches at once. The first two rising TCK edges pass TEST through a two-flip-flop synchroniser, the third enters TONE, and every further edge steps GAP, SHORT, GAP, TONE and so on. From TEST rising until TONE, and in every GAP, every switch is open and INP and INN float, so leakage moves them away from VCM. A tester should step through these states without waiting and should not measure supply current in GAP. The power in GAP in doc/datasheet.md is that of a GAP held for 5 µs (ds states). TEST may change only while TCK is low and at least half a TCK period before the next rising edge, which makes the edge count exact. The switch drivers in cfia_testnet are interlocked, so a pad gate rises only after both test gates have fallen and the other way round.

| State | Pad switches | Tone switches | Short switches | Used for |
|---|---|---|---|---|
| NORMAL | on | off | off | probe measurement |
| GAP | off | off | off | break before make, with INP and INN floating, so keep it short |
| TONE | off | on | off | gain of the whole path, tone 1:100 |
| SHORT | off | off | on | offset and noise |

## Building and testing

The project needs the `signoff` command, which judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending. The flow also needs ngspice 45, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD with the OpenROAD-flow-scripts tree in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (requirements.txt; matplotlib only for `make datasheet`).

| Command | What it does |
|---|---|
| `make` | netlists the schematics, synthesises, places and routes the sequencer, draws and extracts the drawn blocks and runs the ac bench at tt, printing the gain and bandwidth |
| `make check` | what CI runs after `make`: builds everything from source, runs pytest, runs `signoff run` on signoff/coquia.toml, signoff/coquia_input.toml, signoff/coquia_output.toml and signoff/coquia_cmfb.toml and prints signoff/pending |
| `make layout`, `make layout-png` | draws cfia_input, cfia_output and cfia_cmfb with Magic into build/layout and renders doc/CELL_layout.png |
| `make wells` | Magic's extracted netlist of each drawn block with its n-well capacitances added (build/wells), which every configuration simulates |
| `make crossings` | outside CI: the crossing corners, the electrode-bias cases, the mismatch samples at ss_cold and the drawn blocks with their wiring resistance, written to doc/crossings.md |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/coquia.osdi |
| `make seqbench` | the sequencer's self-checking testbench and reset test in Icarus, on the RTL and the synthesised netlist |
| `make flow`, `make seq-routed` | the sequencer through the stock OpenROAD flow into build/flow, and its routed netlist as kit transistors |
| `make sweep` | outside CI: the spectroscopy sweep of the model over a tissue model, read through its demodulator, written to doc/sweep.md |
| `make datasheet` | outside CI: the runs and plots of doc/datasheet.md |

`signoff sim signoff/coquia.toml BENCH --corner tt` runs one bench at one corner while designing.

## Using the model

`make model` compiles model/coquia.va with OpenVAF into build/model/coquia.osdi. The model is the macro in NORMAL as a linear, continuous-time block built like the transistors: a transconductance section (the input stage, from the pads to the replica current in the output stage's virtual grounds) drives a transresistance section (the output stage, from that current to the differential output). Each section has its own pair of poles. Around them sit the input-referred white and flicker noise, the capacitance of each pad to common-mode and differential swings, a common-mode path of the gain over the CMRR, and outputs at VCM ± vdiff/2. Its demodulator multiplies OUTP − OUTN by the sign of each LO and low-passes the two products into IOUT and QOUT, so that the averaged outputs are the system's I and Q. TONE_P, TONE_N, TEST and TCK are left out, and so are DCLK, DEMOD and POL: the model takes LO_I and LO_Q straight, and a bench inverts both for a POL read.

| Pin | Function |
|---|---|
| VDD, VSS | supply, drawing `idd` |
| INP_PAD, INN_PAD | inputs, with their pad capacitances |
| VCM | output common-mode reference; the common-mode input is taken against it |
| OUTP, OUTN | VCM + out_cm_offset ± vdiff/2, each through `r_out` |
| LO_I, LO_Q | logic inputs, each taken as its sign about VDD/2 (a tanh over `lo_width`, so that no crossing event is needed) |
| IOUTP, IOUTN, QOUTP, QOUTN | VCM ± half of each channel's filtered product, each through `r_out` |

| Parameter | Unit | Meaning |
|---|---|---|
| gm | S | input stage: differential replica current into the virtual grounds per volt between the pads, at low frequency |
| f_gm, q_gm | Hz, none | the input stage's pair of poles |
| rt | Ω | output stage: differential output voltage per differential current into the virtual grounds, at low frequency |
| f_rt, q_rt | Hz, none | the output stage's pair of poles (Q below 0.5 makes them two real poles) |
| cmrr_db | dB | differential over common-mode gain, sharing both sections |
| vn_white, f_corner | V/√Hz, Hz | input-referred white density and flicker corner |
| cin_cm_p, cin_cm_n | F | each pad's capacitance to a common-mode swing |
| cin_dm_p, cin_dm_n | F | each pad's capacitance to a differential swing, per volt on the pad |
| out_cm_offset | V | output common mode less VCM |
| r_out | Ω | output resistance of each side (100 Ω) |
| idd | A | supply current |
| conversion_i, conversion_q | none | each channel's averaged output over (2/π) times the amplitude of OUTP − OUTN |
| delay_i, delay_q | s | each channel's delay of OUTP − OUTN against its LO, a first-order lag, or a lead when negative |
| f_demod | Hz | corner of each channel's first-order low-pass |
| lo_width | V | smoothing of the LO sign (30 mV, not fitted) |

Both stages of the transistors invert, so gm and rt are given as magnitudes and the gain at low frequency is gm·rt. The model bench (bench model in signoff/coquia.toml) fits them at each corner on the netlist that signoff hands it, with cfia_input, cfia_output and cfia_cmfb extracted. The transconductance run drives the probe with the output stage's virtual grounds held at the output common mode and reads the current into them. The transresistance run injects ±1/2 A into the virtual grounds with the inputs at rest. Each is fitted on its own from 10 kHz to 10 MHz. Noise comes from .noise and the pad capacitances from the pad currents of the whole circuit. cmrr_db is the worst CMRR at 1 MHz of the cmrr bench's 30 mismatch samples (seeds 1 to 30), from the bench's own AC runs at that corner. The parameters, every sample's CMRR and the comparison go to coquia_params.json in the corner's run folder (build/signoff/coquia/spec/model/CORNER/).

The demodulator comes from a block run of cfia_demod with cfia_bias at the same corner (model/decks/demod_transistors.spice), driven as benches/demod_block.spice drives it: a 50 mV peak differential tone at 1 MHz from ideal sources on OUTP and OUTN, LOs with 1 ns edges through 1 kΩ and 20 fF, 2 pF on each output, and two tone phases 90° apart, each read with POL low and then high after eight filter time constants. A channel of conversion g and phase error θ reads I = g·(2/π)·A·cos(φ + θ) and Q = −g·(2/π)·A·sin(φ + θ) for a tone of phase φ, so the two tone phases give g and θ of each channel on its own, and θ becomes the delay −θ/(2π·1 MHz). f_demod is a one-pole fit from 10 kHz to 1 MHz to an AC run of the same deck with DEMOD, LO_I and LO_Q held high. The block run is 37 µs of transient and takes about 18 s a corner.

The bench then runs the model behind the probe and compares it with the transistors behind the probe. Nothing in the fit looks at the whole macro's −3 dB point, so bw_ratio (the model's bandwidth over the transistors') is a true comparison. The bench also prints the gain and phase of both at 1 MHz and 10 MHz. It then runs the model's demodulator with the block run's drive (model/decks/demod_model.spice), with its LO inputs taken ahead of the 1 kΩ drive, because the fitted delays already hold the delay of that drive into the cell's switches. It prints the conversion at tone phase 0 (demod_conversion_model and demod_conversion_transistors), the phase error (demod_phase_model_deg and demod_phase_transistors_deg, the larger in magnitude of the two tone phases' errors, as the demod bench takes it, with its sign) and the I/Q mismatch of both. These figures are fitted at this frequency and drive, so their agreement shows that the model realises its parameters (the signs of both channels, the LO, the delay section and the filter) and predicts nothing. The bench refuses a model whose channel corner in its own AC run is more than 2% off f_demod. The run of all five corners (`signoff sim signoff/coquia.toml model -j 2`, cfia_input, cfia_output and cfia_cmfb extracted, the other blocks schematic, sequencer routed) gave:

| Corner | bw_ratio | Model bandwidth | Transistors | Gain at 1 MHz, model / transistors | Phase at 1 MHz, model / transistors | Gain at 10 MHz, model / transistors | cmrr_db (sample) |
|---|---|---|---|---|---|---|---|
| tt | 0.967 | 2.90 MHz | 3.00 MHz | 47.29 / 47.31 V/V | −28.3° / −29.0° | 10.5 / 12.8 V/V | 80.06 dB (17) |
| ss_cold | 0.992 | 2.31 MHz | 2.33 MHz | 45.90 / 45.82 V/V | −36.1° / −37.2° | 5.7 / 6.8 V/V | 75.91 dB (17) |
| ss_hot | 0.991 | 2.37 MHz | 2.39 MHz | 45.95 / 45.87 V/V | −34.1° / −35.1° | 7.1 / 8.6 V/V | 76.31 dB (17) |
| ff_cold | 0.941 | 3.64 MHz | 3.87 MHz | 48.29 / 48.35 V/V | −22.9° / −23.2° | 15.3 / 19.0 V/V | 81.80 dB (17) |
| ff_hot | 0.949 | 3.62 MHz | 3.81 MHz | 48.04 / 48.09 V/V | −22.4° / −22.7° | 15.8 / 19.6 V/V | 84.12 dB (7) |

| Corner | Phase error at 1 MHz, model / transistors | Conversion at 1 MHz, model / transistors | I/Q mismatch, model / transistors | f_demod | delay_i / delay_q |
|---|---|---|---|---|---|
| tt | −0.235° / −0.234° | 0.9913 / 0.9915 | 0.014% / 0.015% | 197.1 kHz | 645 / 651 ps |
| ss_cold | −0.291° / −0.286° | 0.9829 / 0.9836 | −0.005% / 0.002% | 163.7 kHz | 760 / 794 ps |
| ss_hot | −0.284° / −0.279° | 0.9841 / 0.9849 | −0.006% / 0.001% | 161.5 kHz | 738 / 775 ps |
| ff_cold | −0.192° / −0.192° | 0.9935 / 0.9936 | 0.031% / 0.030% | 244.2 kHz | 527 / 533 ps |
| ff_hot | −0.183° / −0.182° | 0.9926 / 0.9926 | 0.036% / 0.036% | 240.8 kHz | 504 / 506 ps |

The model's demodulator figures agree with the transistors' within 0.005° and 0.08%, which is the size of the reads' own settling residue. Each read waits 6.5 µs, eight time constants of a 200 kHz filter but only 6.6 of the 162 kHz one at ss_hot. At tt, moving every read 8 µs later moves the transistors' own figures by 0.02% and 0.001° (a scratch run of the same deck). At every corner the model bench now takes 327 to 418 s with two corners at once, of which the two demodulator runs take 29 to 31 s.

At tt the same run gives the card below, and a bench of one's own uses it like this:

```
.model coquia_tt coquia gm=1.9382m f_gm=12.063e6 q_gm=0.6608 rt=25.807e3 f_rt=10.860e6
+ q_rt=0.2559 cmrr_db=80.06 vn_white=10.10e-9 f_corner=68.6e3 cin_cm_p=0.515p
+ cin_cm_n=0.515p cin_dm_p=0.377p cin_dm_n=1.695p out_cm_offset=3.3m idd=0.783m
+ conversion_i=0.99149 conversion_q=0.99134 delay_i=645p delay_q=651p
+ f_demod=197.14e3
nmacro vdd 0 inp_pad inn_pad vcm outp outn lo_i lo_q ioutp ioutn qoutp qoutn coquia_tt
.control
pre_osdi build/model/coquia.osdi
.endc
```

The model leaves out the test mode, offset, distortion, slew and output swing, supply rejection and the negative real part of the pad admittance. That last one is why the model's bandwidth behind the probe is 1 to 6% short of the transistors', while its 1 MHz gain is within 0.2% and its phase within 1.2°. Above 5 MHz two poles a stage fall faster than the transistors, so at 10 MHz the model is 16 to 19% low. Its demodulator has no offset, charge injection, power-down or park, and its conversion and delay are those at 1 MHz. The transistors' conversion at 100 kHz is within 0.08% of that at 1 MHz at every corner (demod_block bench, in the design notes). It holds one corner's figures, so a bench must load the card of the corner that it runs. `make sweep` reads the tissue model through the demodulator from 1 kHz to 1 MHz against a 1 kΩ calibration resistor, and runs the output alone from 1 kHz to 10 MHz, at an excitation of 5 µA. It refuses an excitation whose peak input would pass the smallest largest input for −40 dBc THD in the datasheet's table (20.3 mV, ds thd at ss_cold). doc/sweep.md records that run.

## Files

| Folder | Holds |
|---|---|
| cells/ | xschem schematics and symbols of the six leaf cells |
| netlist/ | coquia.spice, the hand-written top level with estimated wire loads |
| rtl/ | the sequencer and the demodulator's LO (cfia_lo) in SystemVerilog, and their Yosys script |
| tb/ | the sequencer's testbench and reset test |
| flow/ | the sequencer's OpenROAD configuration, SDC and flow script, and the converter of its routed netlist |
| model/ | the Verilog-A model, its fit, the model bench and the spectroscopy sweep |
| datasheet/ | the datasheet's own benches, measurements and plots |
| layout/ | one Magic script a drawn block, the drawing procedures that they share, and the configuration that extracts them for the well script |
| scripts/ | the netlist check, the writer of the synthesised sequencer's transistor netlist, the rppd EXTBlock fix, the layout renderer and the well script |
| benches/ | the ngspice decks, the probe model and the bench surroundings |
| measure/ | Python measurements that the benches call (THD, sine fits, loop gain, settling) |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest for measure/, scripts/, model/, flow/, tb/ and datasheet/, the planted faults and their cases |
| doc/ | datasheet, design review table, design notes, crossing and sweep records, plots |
