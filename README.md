# hoyladder

hoyladder is a current-mode anti-alias lowpass filter for the on-chip ADC of a mixed-signal microcontroller on IHP SG13G2. It is a third-order 1 dB Chebyshev lowpass with two pin-selected cutoffs of 20 MHz and 5 MHz and a 5-bit cutoff trim. It runs from a 3.0 to 3.6 V analog rail from -40 to 85 C.

The filter simulates a doubly terminated LC ladder (normalized values 2.0236, 0.9941 and 2.0236) through its signal-flow graph. Each of its three integrators is a complementary self-biased current-mode integrator, whose NMOS and PMOS mirrors both contribute transconductance, so its unity-gain frequency is the sum of their gm over the integrating capacitance (J. H. Bang, S. I. Cho, S. R. Lee, O. S. Kwon, H. K. Shin, "Realization of 3.3V Active Low-Pass Filter using Improved Continuous-Time Current-Mode CMOS Integrator", 1996, section II.2). Every block is hand-written SPICE on the kit's sg13_hv MOS, rppd and rhigh resistors and cap_cmim capacitors.

```
INP,INN -> vtoi --Is--> A integ1 --x1--> A integ2 --x2--> A integ3 --x3--> itov -> OUT -> ADC (1 pF)
                        B <- x1, x2      B <- x3          B <- x3
bias -> IB -> rail -> VINT (integrators), VN (itov reference)
DVDD pins EN, RANGE, TRIM[4:0] -> lshift -> ENH, RANGEH, TRIMH[4:0] at VDDA level
```

The ladder is node-scaled. The core currents of the three integrators are x1/1.25, x2/2 and x3, and every integrator takes its inputs at half scale, so no core branch peaks above 1.04 times the full-scale output current (45 uA) in the passband. Each integrating capacitor is a bank between node B and the rails, with half of its fixed part returned to VINT so that node B follows the core's own level. Five binary units are switched at their bottom plates by TRIM, and RANGE connects three more copies of the bank through a top-plate switch.

## Results

The table gives every locked row from the whole `.ci/run` of 2026-12-23 on a clean clone (8 cores, 1204 s; a later whole run of the final tree gave the same figures in 1190 s), with every block simulated as its schematic (kit junction areas and estimated wire loads, no layout extracted). Mismatch rows (`_mm`) are 8 or 5 samples at tt with the kit's fixed-seed mismatch models. Stretch rows, which gate nothing, stood at 1.21 dB and 1.15 dB of ripple (1.0 dB asked), and 40.9 dB and 35.3 dB of supply rejection (40 dB asked).

| row | limit | worst | at | range over the runs | status |
|---|---|---|---|---|---|
| func_tt | at least -1, at most 1 | -0.2246 dB | tt |  | met |
| func | at least -1, at most 1 | -0.2582 dB | ss_hot | -0.258 to -0.164 | met |
| ripple_20m | at most 1.5 | 1.21 dB | ss_hot | 1.16 to 1.21 | met |
| ripple_5m | at most 1.5 | 1.154 dB | ff_cold | 1.1 to 1.15 | met |
| ripple_20m_mm | at most 1.5 | 1.559 dB | tt sample 5 | 1.17 to 1.56 | missed |
| ripple_5m_mm | at most 1.5 | 1.432 dB | tt sample 1 | 1.19 to 1.43 | met |
| fc_20m | at most 5 | 2.012 % | ss_hot | 1.09 to 2.01 | met |
| fc_5m | at most 5 | 2.035 % | ff_cold | 1.33 to 2.03 | met |
| fc_20m_mm | at most 5 | 4.724 % | tt sample 4 | 0.385 to 4.72 | met |
| fc_5m_mm | at most 5 | 5.757 % | tt sample 4 | 1.05 to 5.76 | missed |
| span_20m | at least 30 | 32.72 % | ff_cold | 32.7 to 33.2 | met |
| span_5m | at least 30 | 35.14 % | ss_cold | 35.1 to 35.7 | met |
| atten_20m | at least 30 | 36.2 dB | tt | 36.2 to 36.9 | met |
| atten_5m | at least 30 | 34.26 dB | ss_hot | 34.3 to 36.5 | met |
| psrr_20m | at least 30 | 40.93 dB | ss_hot | 40.9 to 47 | met |
| psrr_5m | at least 30 | 35.29 dB | ff_cold | 35.3 to 38.3 | met |
| psrr_20m_mm | at least 30 | 38.49 dB | tt sample 4 | 38.5 to 48.7 | met |
| thd | at most -40 | -51.42 dBc | ff_cold | -58 to -51.4 | met |
| thd_mm | at most -40 | -50.71 dBc | tt sample 2 | -64.7 to -50.7 | met |
| dr_20m | at least 54 | 46.08 dB | ss_hot | 46.1 to 49.2 | missed |
| dr_5m | at least 54 | 49.47 dB | ss_hot | 49.5 to 52.8 | missed |
| power | at most 5 | 3.981 mW | tt |  | met |
| tia_pm | at least 45 | 64.04 deg | ff_cold | 64 to 69.8 | met |
| startup | at most 10 | 1.183 us | ss_cold | 0.63 to 1.18 | met |
| startup_mm | at most 10 | 0.8158 us | tt sample 5 | 0.71 to 0.816 | met |
| model_fc_20m | at most 3 | | | | not built |
| model_fc_5m | at most 3 | | | | not built |

The full run, every figure at every corner and the mismatch samples, is in `build/signoff/hoyladder/report.json` after `make test`. What is not met yet is listed with its reason in `signoff/pending`, which CI prints.

![Trimmed response at tt, schematic](doc/response.png)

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

The passband gain is 0 dB and OUT sits at VN with no signal (0.72 V at tt in the stab bench, schematic). With DVDD absent and VDDA present, ENH is held at 0 by construction and the filter draws 1.4 to 2.4 uA over the corners (startup bench).

## Blocks

| block | file | function |
|---|---|---|
| bias | cells/bias.spice | constant-gm reference with start-up, rppd in series with rhigh, three 10 uA outputs |
| rail | cells/rail.spice | replica integrator branch in a loop that sets the follower gate, NMOS follower supplying VINT, and VN |
| lshift | cells/lshift.spice | DVDD to VDDA level shifter, output 0 without DVDD |
| vtoi | cells/vtoi.spice | degenerated differential pair with a push-pull current output into integ1 |
| integ | cells/integ.spice | complementary self-biased integrator core |
| icopy | cells/icopy.spice | output copy of a core current, ratio set by finger count |
| capbank | cells/capbank.spice | trimmed capacitor bank with its RANGE copies |
| integ1, integ2, integ3 | cells/integ1.spice and so on | core, copies and bank of each ladder integrator |
| tia_amp, itov | cells/tia_amp.spice, cells/itov.spice | transimpedance output stage with rppd feedback |
| hoyladder | cells/hoyladder.spice | top-level wiring |

Device sizes come from gm/ID tables that `make gmid` generates in ngspice (gmid/, L from 0.45 to 2 um at each locked corner). Design failures met on the way are described in doc/notes/, and the design review and the run that covers each of its cases are in doc/design_review.rst.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. These come with the machine and are not installed by the project. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine (the Python packages in requirements.txt are installed by both):

| command | what it does |
|---|---|
| `make` | simulates the whole filter at tt, trims it in both ranges and plots the response to doc/response.png |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs make, runs `make test`, prints signoff/pending and its own wall time.

## CPU time

Each ngspice run is single-threaded. The time of each bench below is the sum, over its runs, of the time from a run's first file to its last, in the `.ci/run` of 2026-12-23 on 8 cores, so it slightly understates runs that write their deck late.

| bench | runs | CPU minutes |
|---|---|---|
| ac | 12 | 8.8 |
| func | 4 | 5.4 |
| noise | 4 | 21.8 |
| power | 1 | 0.1 |
| psrr | 12 | 11.0 |
| stab | 4 | 1.9 |
| startup | 12 | 3.1 |
| thd | 9 | 25.7 |
| trim | 12 | 21.5 |
| all | 70 | 99.3 |
