# hoyladder

hoyladder is a current-mode anti-alias lowpass filter for the on-chip ADC of a mixed-signal microcontroller on IHP SG13G2. It is a third-order 1 dB Chebyshev lowpass with two pin-selected cutoffs of 20 MHz and 5 MHz and a 5-bit cutoff trim. It runs from a 3.0 to 3.6 V analog rail from -40 to 85 C.

The filter simulates a doubly terminated LC ladder (normalized values 2.0236, 0.9941 and 2.0236) through its signal-flow graph. Each of its three integrators is a complementary self-biased current-mode integrator, whose NMOS and PMOS mirrors both contribute transconductance, so its unity-gain frequency is the sum of their gm over the integrating capacitance (J. H. Bang, S. I. Cho, S. R. Lee, O. S. Kwon, H. K. Shin, "Realization of 3.3V Active Low-Pass Filter using Improved Continuous-Time Current-Mode CMOS Integrator", 1996, section II.2). Every block is hand-written SPICE on the kit's sg13_hv MOS, rppd and rhigh resistors and cap_cmim capacitors.

```
INP,INN -> vtoi --Is--> A integ1 --x1--> A integ2 --x2--> A integ3 --x3--> itov -> OUT -> ADC (1 pF)
                        B <- x1, x2      B <- x3          B <- x3
bias -> IB -> rail -> VINT (integrators), VN (itov reference)
DVDD pins EN, RANGE, TRIM[4:0] -> lshift -> ENH, RANGEH, TRIMH[4:0] at VDDA level
```

Full scale is 90 uA peak of signal current out of vtoi, which the ladder delivers to the summing node S at 0.94 of its value (the loss of its node-A mirrors and copies, doc/notes/gain.md), and itov turns it into 0.5 V peak at OUT through 6.05 kOhm. The ladder is node-scaled: node B of integ1 works at the scale of the input current Is, integ2's at twice it and integ3's at 1.8 times, and each integrator's capacitor follows from its own copy's gm (C = g Gm / wc). Every device whose gate sits on a node B repeats one long unit finger (b, 1.75/1.2 um NMOS and 4.2/0.8 um PMOS) at gm/ID 8, so copy ratios are finger counts. The B diode and feedback pairs, which only hold node B and cancel its conductance, are one or two units against copies of six to eighteen, and the node-A devices repeat a short unit (a) so that the node-A pole stays near 0.8 GHz (0.76 GHz in integ1 at tt, from the model's block runs). Each integrating capacitor is a bank between node B and the rails with 0.44 of its value returned to VINT, behind a series resistance whose zero offsets the node-A pole and the copies' delays: a small rppd resistor (0.2 ns) in integ2, and in integ1 and integ3 an rppd part (0.1 ns) in series with an NMOS in triode (0.28 ns at tt) whose resistance grows with temperature and in the slow corner as those delays do (doc/notes/ripple.md). Node B of integ3 works at 1.5 times the admittance of the unscaled node, which lowers its swing at full scale (doc/notes/linearity.md), and integ1 and integ3 each have an NMOS device from VINT that returns the signal current that the unbalanced ends of the ladder draw from VINT. Five binary units are switched at their bottom plates by TRIM, and RANGE connects three more copies of the bank through a top-plate switch. integ2 is drawn and every whole-filter row is taken with its extracted netlist.

## Results

The table lists every row of signoff/hoyladder.toml. Each whole-filter figure is simulated with the extracted integ2 and every other block as its schematic (kit junction areas and estimated wire loads); signoff's own tables call these runs schematic. Mismatch rows (`_mm`) are 8 or 5 samples at tt with the kit's fixed-seed mismatch models, each trimmed as a die is. Stretch rows gate nothing. The model rows compare hoyladder/model.py, fitted from block runs at the same corner, with the transistors (doc/notes/model.md).

The table's run drew integ2's top-plate switch XMT in one piece; it is now drawn in two halves with a substrate tie between them (doc/layout.md). The `.ci/run` of 2026-12-25 on a clean clone at commit 2381448, with the halves (schematic with the extracted integ2, as the table), met the same 28 rows. At the four corners its figures lie within 0.01 of the table's in each row's unit, except the stretch row adc_loss_stretch (7.733 dB at tt against 8.073 dB, 9.052 dB at ss_hot against 9.067 dB). Under mismatch it read fc_5m_mm 3.834 %, fc_20m_mm 2.36 %, ripple_20m_mm 1.118 dB, ripple_5m_mm 1.023 dB and thd_mm -45.96 dBc at worst. Why the mismatch rows moved more than the corners was not looked into.

<!-- results table, written by python3 -m hoyladder.tables from signoff's spec/values.csv -->
From the `.ci/run` of 2026-12-24 on a clean clone at commit 7ae1c71 (8 cores, 820 s, SIGNOFF OPEN for hoyladder with the faults integ_feedback_drain and integ1_own_copy on the pending list, SIGNOFF PASS for integ2).

| row | limit | unit | worst | margin | at | least | greatest | status |
|---|---|---|---|---|---|---|---|---|
| func_tt | -1 to 1 | dB | 0.03379 | 0.9662 | tt | 0.03379 | 0.03379 | met |
| func | -1 to 1 | dB | 0.0849 | 0.9151 | ss_cold | -0.02012 | 0.0849 | met |
| ripple_20m | at most 1.5 | dB | 1.053 | 0.4466 | ss_cold | 1.005 | 1.053 | met |
| ripple_5m | at most 1.5 | dB | 1.017 | 0.4828 | ss_hot | 0.996 | 1.017 | met |
| ripple_20m_mm | at most 1.5 | dB | 1.145 | 0.3554 | tt sample 7 | 1.024 | 1.145 | met |
| ripple_5m_mm | at most 1.5 | dB | 1.117 | 0.3835 | tt sample 7 | 1.004 | 1.117 | met |
| ripple_20m_stretch | at most 1 | dB | 1.053 | -0.05345 | ss_cold | 1.005 | 1.053 | stretch missed |
| ripple_5m_stretch | at most 1 | dB | 1.017 | -0.01725 | ss_hot | 0.996 | 1.017 | stretch missed |
| fc_20m | at most 5 | % | 1.567 | 3.433 | ff_cold | 0.7589 | 1.567 | met |
| fc_5m | at most 5 | % | 2.378 | 2.622 | ss_hot | 0.2576 | 2.378 | met |
| fc_20m_mm | at most 5 | % | 2.647 | 2.353 | tt sample 5 | 1.033 | 2.647 | met |
| fc_5m_mm | at most 5 | % | 2.646 | 2.354 | tt sample 5 | 0.832 | 2.646 | met |
| span_20m | at least 30 | % | 32.47 | 2.472 | ff_cold | 32.47 | 33.23 | met |
| span_5m | at least 30 | % | 34.29 | 4.287 | ff_cold | 34.29 | 34.79 | met |
| untrimmed_20m | none | % | -24.87 |  | ss_hot | -24.87 | 10.23 | reported |
| untrimmed_5m | none | % | -22.35 |  | ss_hot | -22.35 | 13.74 | reported |
| atten_20m | at least 30 | dB | 35.35 | 5.355 | ss_cold | 35.35 | 35.83 | met |
| atten_5m | at least 30 | dB | 36.32 | 6.321 | tt | 36.32 | 36.95 | met |
| psrr_20m | at least 30 | dB | 53.18 | 23.18 | ss_cold | 53.18 | 55.01 | met |
| psrr_5m | at least 30 | dB | 45.14 | 15.14 | ff_cold | 45.14 | 47.24 | met |
| psrr_20m_mm | at least 30 | dB | 49.2 | 19.2 | tt sample 1 | 49.2 | 65.6 | met |
| psrr_20m_stretch | at least 40 | dB | 53.18 | 13.18 | ss_cold | 53.18 | 55.01 | stretch met |
| psrr_5m_stretch | at least 40 | dB | 45.14 | 5.142 | ff_cold | 45.14 | 47.24 | stretch met |
| thd | at most -40 | dBc | -49.39 | 9.386 | ss_cold | -51.33 | -49.39 | met |
| thd_mm | at most -40 | dBc | -45.91 | 5.91 | tt sample 5 | -52.07 | -45.91 | met |
| dr_20m | at least 54 | dB | 56.57 | 2.575 | ss_hot | 56.57 | 58.85 | met |
| dr_5m | at least 54 | dB | 60.88 | 6.878 | ss_hot | 60.88 | 62.52 | met |
| power | at most 5 | mW | 4.777 | 0.2232 | tt | 4.777 | 4.777 | met |
| tia_pm | at least 45 | deg | 52.51 | 7.51 | ss_cold | 52.51 | 58.26 | met |
| startup | at most 10 | us | 3.311 | 6.689 | ss_hot | 2.354 | 3.311 | met |
| startup_mm | at most 10 | us | 2.945 | 7.055 | tt sample 5 | 2.772 | 2.945 | met |
| model_fc_20m | at most 3 | % | 0.1736 | 2.826 | ss_hot | 0.01121 | 0.1736 | met |
| model_fc_5m | at most 3 | % | 0.5878 | 2.412 | tt | 0.4552 | 0.5878 | met |
| tia_pm_mm | at least 45 | deg | 55.34 | 10.34 | tt sample 8 | 55.34 | 57.39 | met |
| adc_loss_stretch | at most 1 | dB | 9.067 | -8.067 | ss_hot | 0.7175 | 9.067 | stretch missed |
<!-- end of results table -->

The full run, every figure at every corner and the mismatch samples, is in `build/signoff/hoyladder/report.json` after `make test`. What is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints.

Reported beside the rows, from the benches' logs of the same `.ci/run` at 7ae1c71 (schematic with the extracted integ2):

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| THD of a full-scale tone at 0.93 of the ripple edge, 20 MHz range (dBc) | -52.9 | -45.5 | -41.6 | -42.4 |
| the same in the 5 MHz range (dBc) | -48.8 | -46.5 | -40.5 | -41.6 |
| THD of a full-scale 1 MHz tone, 20 MHz range (dBc) | -43.2 | -43.0 | -42.5 | -42.7 |
| THD of a full-scale 1 MHz tone, 5 MHz range (dBc) | -41.7 | -40.1 | -39.3 | -39.0 |
| integ1 A side, peak over quiescent current at the 20 MHz edge tone | 2.65 (103 of 39.0 uA) | 2.53 | 2.67 | 2.89 |
| integ3 A side, peak over quiescent current at the 20 MHz edge tone | 2.76 (172 of 62.1 uA) | 2.64 | 2.78 | 3.01 |
| OUT at rest (V) | 0.826 | 0.866 | 0.781 | 0.890 |
| T of integ1 / integ3 (stab) | 0.986 / 0.963 | 0.984 / 0.964 | 0.980 / 0.946 | 1.003 / 0.979 |

The full-scale tones are those of the noise bench, which voids its dynamic range when a full-scale tone comes out more than 0.5 dB off its small-signal gain; the edge tone meets the aim of -40 dBc at every corner (doc/notes/linearity.md), and the full-scale 1 MHz tone of the 5 MHz range, which no row or aim bounds, reads -39.0 dBc at ss_cold. integ2's branches are not probed, because its extracted netlist has no device names. Over the 8 mismatch samples at tt, OUT at rest spreads from 0.785 to 0.867 V (sigma 23 mV, startup_mm runs), and T of integ1 and integ3 from 0.944 to 1.016 and from 0.930 to 1.000 (sigma 0.024 and 0.021, tia_pm_mm runs).

The crossings that the specification's ranges allow beside the locked corners (ff_hot, ff_wcs and ss_bcs_hot) are run by `make crossings` outside CI, with every bench that a row reads, and recorded in doc/crossings.md on the circuit of this run. Every bound row holds at all three. Supply rejection there reads 39.1 dB at worst (ss_bcs_hot, 5 MHz range), after the rail's sources into the follower gate were widened for their headroom with fast resistors at 85 C, where the circuit before read 26.5 dB (doc/notes/supply.md).

The output into a sampling ADC input (a kit MOS track switch and 1 pF reset while converting, 80 MS/s and 20 MS/s) is printed by the adc bench. In the CI set of this run (the 20 MHz edge tone reset to VSSA) the SNDR lost against the static 1 pF is 0.72 dB at ss_cold, 3.43 dB at ff_cold, 8.07 dB at tt and 9.07 dB at ss_hot, schematic with the extracted integ2. With every tone and both reset cases (`make adc ADC_SET=full` at each corner, the same commit) the 5 MHz range loses 0.91 dB at worst, and the 20 MHz range up to 13.7 dB (tt, 16.60 MHz, reset to the rest level) against a static run whose own SNDR at the band edge is 47.5 to 62.4 dB, with the sampled SNDR 42.0 dB at worst (ss_hot). That aim (under 1 dB) is not met after three attempts and stands in signoff/pending (doc/notes/itov.md, doc/datasheet.md).

![Trimmed response at tt, every block as its schematic (make plots)](doc/response.png)

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog rail |
| VSSA | ground | 0 V | analog ground and substrate |
| DVDD | supply | 1.08 to 1.32 V | core logic rail, used only by the level shifters |
| INP, INN | input | common mode 1.2 to 1.6 V | differential input, full scale 1.0 Vpp differential |
| OUT | output | VN plus or minus 0.5 V | single-ended output into an ADC sampling capacitor of up to 1 pF |
| EN | input | DVDD logic | 1 runs the filter, 0 removes all bias current and pulls OUT to VSSA |
| RANGE | input | DVDD logic | 0 selects 20 MHz, 1 selects 5 MHz |
| TRIM[4:0] | input | DVDD logic | cutoff trim, 16 is the nominal code, a higher code gives a lower cutoff |

The passband gain is 0 dB nominal (+0.03 dB at tt in func, at code 16, and -0.02 to +0.08 dB over the locked corners) and OUT sits at VN with no signal (0.826 V at tt, startup bench). With DVDD absent and VDDA present, ENH is held at 0 by construction and the filter draws 1.8 to 2.9 uA over the corners (startup bench). These figures come from the `.ci/run` at 7ae1c71, schematic with the extracted integ2. After a change of RANGE or TRIM, leave the output unused for the times given in doc/datasheet.md, mode changes.

## Blocks

| block | file | function | VDDA current at tt |
|---|---|---|---|
| bias | cells/bias.spice | constant-gm reference with start-up, rppd in series with rhigh, three 10 uA outputs | 86 uA |
| rail | cells/rail.spice | replica integrator branch in a loop that sets the follower gate, cascoded NMOS followers supplying VINT behind a filtered gate, and VN | 90 uA, and the integrators' 771 uA through its followers |
| lshift | cells/lshift.spice | DVDD to VDDA level shifter, output 0 without DVDD | none static |
| vtoi | cells/vtoi.spice | one tail into a split rppd degeneration, push-pull current output into integ1 | 241 uA |
| integ | cells/integ.spice | complementary self-biased integrator core | in its integrator |
| icopy | cells/icopy.spice | output copy of a core current, ratio set by finger count | in its integrator |
| capbank, capbank_core | cells/capbank.spice, cells/capbank_core.spice | trimmed capacitor bank with its RANGE copies; capbank adds the estimated wire loads | none |
| integ1, integ2, integ3 | cells/integ1.spice and so on | core, copies and bank of each ladder integrator; integ2 drawn by layout/integ2.py | 196, 215 and 360 uA from VINT |
| tia_amp, itov_fb, itov | cells/tia_amp.spice, cells/itov_fb.spice, cells/itov.spice | class-AB transimpedance output stage (100 uA idle output), its rppd and cap_cmim feedback network | 257 uA |
| hoyladder | cells/hoyladder.spice | top-level wiring | 1447 uA in all, 4.77 mW |

The currents are the mean current into each block's VDDA pin, and into each integrator's VINT pin, over the last 2 us of the power bench at tt, code 16, read in a scratch copy of the filter at commit 2c86cd2 with a 0 V source in each of those pins (schematic with the extracted integ2); the rail's line is its VDDA current less the integrators' VINT currents, and lshift draws 1 uA. The wider sources of the rail and the longer feedback resistor of itov since then draw no current of their own, and the power bench reads 4.777 mW at tt in the `.ci/run` at 7ae1c71 against 4.774 mW before. Device sizes come from gm/ID tables that `make gmid` generates in ngspice (gmid/, L from 0.45 to 2 um at each locked corner). Design failures met on the way are described in doc/notes/, and the design review and the run that covers each of its cases are in doc/design_review.rst.

## Model

hoyladder/model.py builds the filter's response from the parameters of each block, and the model bench fits them from block runs (benches/model_blocks.inc) at the corner and trim code of the whole-filter run beside it. Each integrator is a node A with its pole and feedthrough, a node B with its conductance and integrating capacitance behind the bank's series resistance, and output copies with their own delays. vtoi and itov's closed loop close the chain. In the `.ci/run` at 7ae1c71 the model's cutoff lies within 0.59 % of the transistors' (schematic with the extracted integ2) at the four corners in both ranges, and its dynamic range 0.21 to 0.31 dB above that of their .noise, as it leaves out the noise on VINT (doc/notes/model.md). hoyladder/tone.py runs the same ladder in the time domain with each block's static transfer from a DC sweep; in `make tone` at tt, on the circuit of 5ac4ab5, it gave about 10 dB less distortion at the band edge than the transistors (doc/tone.md, model); it was not run again on the present circuit. doc/datasheet.md is the reference manual for users of the IP.

## Layout

integ2 is drawn by layout/integ2.py (gdstk, with the kit's PCells made by the klayout module); `make gds` writes build/gds/integ2.gds, and no GDS is committed. The cell is 261.3 by 448.9 um, 117,308 um2. signoff/integ2.toml passes DRC, LVS and the extracted block's integ2_fu row at the four corners (doc/layout.md).

![integ2 as drawn](doc/integ2_layout.png)

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. These come with the machine and are not installed by the project. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine (the Python packages in requirements.txt are installed by both):

| command | what it does |
|---|---|
| `make` | simulates the whole filter at tt, trims it in both ranges and plots the response to build/response/response.png |
| `make test` | builds the GDS of integ2, runs the unit tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs make, runs `make test`, prints signoff/pending and its own wall time. Other targets stay outside CI:

| command | what it does |
|---|---|
| `make plots` | refreshes the committed doc/response.png, doc/trim_codes.png and doc/noise_spectrum.png (every block as its schematic) |
| `make gds` | writes build/gds/integ2.gds from layout/integ2.py |
| `make layout-plot` | refreshes the committed doc/integ2_layout.png from build/gds/integ2.gds (layout/picture.py) |
| `make gmid` | regenerates the gm/ID tables in gmid/ |
| `make crossings` | runs every bench that a row reads, and five block decks, at the crossing corners of benches/crossings.toml, and fails on a bound row missed there (doc/crossings.md, about 140 CPU minutes) |
| `make model-mismatch` | runs the model's block runs in 8 mismatch samples (doc/notes/model.md) |
| `make adc ADC_CORNER=tt ADC_SET=full` | loads OUT with a sampling ADC input (kit MOS track switch, 1 pF cap_cmim, reset while converting) and prints the SNDR lost against the static 1 pF for every tone, reset case and range at one corner; CI runs the 20 MHz edge tone reset to VSSA alone (doc/notes/itov.md) |
| `python3 -m hoyladder.settling --corner tt` | times the settling of OUT after a RANGE edge, a TRIM step and a VDDA ramp with EN high (benches/blocks/mode_settling.sp, about 13 CPU minutes a corner; doc/datasheet.md, mode changes) |
| `make tone` | runs full-scale tones through the ladder model in the time domain and writes build/tone_spectrum.png (doc/tone.md); `make tone-plot` refreshes doc/tone_spectrum.png |

The result tables of this README and of doc/datasheet.md are written by `python3 -m hoyladder.tables --run NAME` from build/signoff/hoyladder/spec/values.csv of a whole run.

## CPU time

Each ngspice run is single-threaded. The whole `.ci/run` of 2026-12-24 at commit 7ae1c71 took 820 s on 8 cores and 94.7 CPU minutes in all (/usr/bin/time around it, user and system time of every process: the installs, the GDS of integ2, the unit tests, every signoff run and its faults), which is about 48 minutes on CI's 2 cores. The time of each bench below is the sum, over its runs, of the time from a run's first file to its last (`python3 -m hoyladder.cputime`) in the same run. signoff writes a run's folder as soon as the run is queued, so a run that waited for a core reads long; their sum, 88.3 minutes, stays under the 94.7 minutes measured for the whole job. The adc bench runs the CI set (the 20 MHz edge tone reset to VSSA, 19 samples) at each corner; `make adc` with the full set takes about 30 CPU minutes a corner and stays outside CI. The three planted faults of hoyladder took a further 72 s of wall time and integ2's DRC, LVS, extraction, bench and fault about 25 s. The benches stay inside the plan's budget of about 100 CPU minutes for this variant (doc/design_review.rst, E3).

| bench | runs | CPU minutes |
|---|---|---|
| ac | 12 | 7.5 |
| adc | 4 | 8.3 |
| func | 4 | 4.9 |
| model | 4 | 6.8 |
| noise | 4 | 10.0 |
| power | 1 | 0.3 |
| psrr | 12 | 12.8 |
| stab | 12 | 2.4 |
| startup | 12 | 8.2 |
| thd | 9 | 9.3 |
| trim | 12 | 17.7 |
| all | 86 | 88.3 |
