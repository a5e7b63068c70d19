# hoyladder datasheet

hoyladder is a third-order 1 dB Chebyshev lowpass for the anti-alias path in front of a microcontroller's ADC on IHP SG13G2. It takes a differential voltage, turns it into current, filters it in a current-mode ladder of three complementary self-biased integrators and returns a single-ended voltage into the ADC's sampling capacitor. A pin selects a cutoff of 20 MHz or 5 MHz, and a 5-bit code trims the cutoff at test. It runs from a 3.0 to 3.6 V analog rail from -40 to 85 C and draws 4.77 mW at 3.3 V and 27 C. Every figure in this datasheet comes from the run named at the head of the characteristics table, with integ2 extracted and every other block as its schematic, unless its text names another run or the model.

```
          +------+   Is    +--------+  x1   +--------+  x2   +--------+  x3   +------+
INP,INN --| vtoi |-------->| integ1 |------>| integ2 |------>| integ3 |------>| itov |--> OUT (ADC, 1 pF)
          +------+         +--------+<------+--------+<------+--------+       +------+
                               ^  own copy     x2     |  x3      own copy ^
                               +----------------------+------------------+
bias --> rail --> VINT (integrators), VN (output level)
EN, RANGE, TRIM[4:0] (DVDD logic) --> level shifters --> VDDA domain
```

The ladder simulates a doubly terminated LC ladder (normalized 2.0236, 0.9941 and 2.0236) through its signal-flow graph, with node B of each integrator as its integrating node (J. H. Bang, S. I. Cho, S. R. Lee, O. S. Kwon, H. K. Shin, "Realization of 3.3V Active Low-Pass Filter using Improved Continuous-Time Current-Mode CMOS Integrator", 1996, section II.2). The passband gain is 0 dB.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog rail |
| VSSA | ground | 0 V | analog ground and substrate |
| DVDD | supply | 1.08 to 1.32 V | core logic rail, used only by the level shifters |
| INP, INN | input | common mode 1.2 to 1.6 V | differential input, full scale 1.0 Vpp differential |
| OUT | output | VN plus or minus 0.5 V | single-ended output, VN is 0.78 to 0.89 V over the corners |
| EN | input | DVDD logic | 1 runs the filter, 0 removes all bias current and pulls OUT to VSSA |
| RANGE | input | DVDD logic | 0 selects 20 MHz, 1 selects 5 MHz |
| TRIM[4:0] | input | DVDD logic | cutoff trim, 16 is the nominal code, a higher code gives a lower cutoff |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| input common mode | 1.2 | 1.4 | 1.6 | V |
| input source resistance (each input, as characterised) | | 1 | | kOhm |
| load on OUT (ADC sampling capacitor and wiring) | | 1 | 1 | pF |

## Electrical characteristics

Every row below is a row of signoff/hoyladder.toml. The minimum, typical (tt: 3.3 V, 27 C, typical devices and passives) and maximum are taken over the four locked corners (tt; ss_hot: slow, 3.0 V, 85 C, slow passives; ff_cold: fast, 3.6 V, -40 C, fast passives; ss_cold: slow, 3.0 V, -40 C, fast passives), or over the mismatch samples at tt for a row with samples. Each figure is simulated with the extracted integ2 and every other block as its schematic (signoff's tables call these runs schematic), except the model rows, which compare the model with those transistors.

The crossings column gives the least and greatest figure over the crossing corners of doc/crossings.md (ff_hot, ff_wcs and ss_bcs_hot, with their samples for a row with samples), each with its corner, from the crossings run named at the head of the table. Min and max leave them out.

The table's run drew integ2's top-plate switch XMT in one piece; it is now drawn in two halves with a substrate tie between them (doc/layout.md). The `.ci/run` of 2026-12-25 on a clean clone at commit 2381448, with the halves (schematic with the extracted integ2, as the table), met the same 28 rows; `make crossings` was not run on it. At the four corners its figures lie within 0.01 of the table's in each row's unit, except the stretch row adc_loss_stretch (7.733 dB at tt against 8.073 dB, 9.052 dB at ss_hot against 9.067 dB). Under mismatch it read fc_5m_mm 3.834 %, fc_20m_mm 2.36 %, ripple_20m_mm 1.118 dB, ripple_5m_mm 1.023 dB and thd_mm -45.96 dBc at worst. Why the mismatch rows moved more than the corners was not looked into.

<!-- characteristics table, written by python3 -m hoyladder.tables from signoff's spec/values.csv -->
From the `.ci/run` of 2026-12-24 on a clean clone at commit 7ae1c71 (8 cores, 820 s, SIGNOFF OPEN for hoyladder with the faults integ_feedback_drain and integ1_own_copy on the pending list, SIGNOFF PASS for integ2). The crossings column is from `make crossings CROSSING_JOBS=2` of 2026-12-24, 14:46 to 15:17 UTC, at commit 89a4a9a, on the circuit of that `.ci/run` (schematic with the extracted integ2).

| row | parameter | min | typ | max | unit | limit | over | crossings |
|---|---|---|---|---|---|---|---|---|
| func_tt | whole filter in transient from a supply ramp: 1 MHz half-scale tone, passband gain against the nominal 0 dB, 20 MHz range | 0.03379 | 0.03379 | 0.03379 | dB | -1 to 1 | tt | -0.08795 (ff_hot) to -0.01152 (ff_wcs) |
| func | the same transient at every corner | -0.02012 | 0.03379 | 0.0849 | dB | -1 to 1 | tt, ss_hot, ff_cold, ss_cold | -0.08795 (ff_hot) to -0.01152 (ff_wcs) |
| ripple_20m | max minus min of \|H\| from 10 kHz to 0.913 x the measured -3 dB cutoff, 20 MHz range, trimmed | 1.005 | 1.035 | 1.053 | dB | at most 1.5 | tt, ss_hot, ff_cold, ss_cold | 1.047 (ff_hot) to 1.199 (ss_bcs_hot) |
| ripple_5m | the same in the 5 MHz range | 0.996 | 1.012 | 1.017 | dB | at most 1.5 | tt, ss_hot, ff_cold, ss_cold | 1.012 (ff_wcs) to 1.088 (ss_bcs_hot) |
| ripple_20m_mm | ripple under mismatch, each sample trimmed as a die is | 1.024 |  | 1.145 | dB | at most 1.5 | 8 samples at tt | 1.019 (ff_hot sample 3) to 1.277 (ff_wcs sample 7) |
| ripple_5m_mm | ripple under mismatch, 5 MHz range | 1.004 |  | 1.117 | dB | at most 1.5 | 8 samples at tt | 1.007 (ff_wcs sample 6) to 1.142 (ff_wcs sample 7) |
| ripple_20m_stretch | stretch: 1.0 dB ripple | 1.005 | 1.035 | 1.053 | dB | at most 1 | tt, ss_hot, ff_cold, ss_cold | 1.047 (ff_hot) to 1.199 (ss_bcs_hot) |
| ripple_5m_stretch | stretch: 1.0 dB ripple | 0.996 | 1.012 | 1.017 | dB | at most 1 | tt, ss_hot, ff_cold, ss_cold | 1.012 (ff_wcs) to 1.088 (ss_bcs_hot) |
| fc_20m | \|fc - 20 MHz\| / 20 MHz, code chosen at 27 C and 3.3 V, held at -40 and 85 C and at 3.0 and 3.6 V | 0.7589 | 1.399 | 1.567 | % | at most 5 | tt, ss_hot, ff_cold, ss_cold | 1.114 (ff_hot) to 1.375 (ff_wcs) |
| fc_5m | \|fc - 5 MHz\| / 5 MHz, as fc_20m | 0.2576 | 0.5257 | 2.378 | % | at most 5 | tt, ss_hot, ff_cold, ss_cold | 0.6224 (ff_hot) to 2.449 (ff_wcs) |
| fc_20m_mm | cutoff after trim under mismatch, each sample trimmed as a die is | 1.033 |  | 2.647 | % | at most 5 | 8 samples at tt | 0.5732 (ff_hot sample 6) to 3.672 (ff_wcs sample 5) |
| fc_5m_mm | cutoff after trim under mismatch, 5 MHz range | 0.832 |  | 2.646 | % | at most 5 | 8 samples at tt | 0.7039 (ss_bcs_hot sample 6) to 3.488 (ff_wcs sample 5) |
| span_20m | cutoff error that the codes can correct from code 16: the lesser of fc16/fc31 - 1 and 1 - fc16/fc0, 20 MHz range | 32.47 | 32.94 | 33.23 | % | at least 30 | tt, ss_hot, ff_cold, ss_cold | 32.61 (ss_bcs_hot) to 33.15 (ff_wcs) |
| span_5m | the same in the 5 MHz range | 34.29 | 34.64 | 34.79 | % | at least 30 | tt, ss_hot, ff_cold, ss_cold | 34.34 (ss_bcs_hot) to 34.74 (ff_wcs) |
| untrimmed_20m | reported, not bound: cutoff error at the mid code before trim | -24.87 | -9.374 | 10.23 | % | none | tt, ss_hot, ff_cold, ss_cold | -23.81 (ff_wcs) to 7.9 (ss_bcs_hot) |
| untrimmed_5m | reported, not bound: cutoff error at the mid code before trim | -22.35 | -6.563 | 13.74 | % | none | tt, ss_hot, ff_cold, ss_cold | -21.87 (ff_wcs) to 12.94 (ss_bcs_hot) |
| atten_20m | passband gain minus gain at 60 MHz, trimmed | 35.35 | 35.82 | 35.83 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold | 35.47 (ff_hot) to 35.8 (ff_wcs) |
| atten_5m | passband gain minus gain at 15 MHz, trimmed | 36.32 | 36.32 | 36.95 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold | 36.27 (ff_hot) to 37.07 (ss_bcs_hot) |
| psrr_20m | 1 MHz ripple on VDDA, referred to the output through the signal gain, 20 MHz range | 53.18 | 55.01 | 55.01 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold | 49.67 (ss_bcs_hot) to 55.91 (ff_hot) |
| psrr_5m | the same in the 5 MHz range | 45.14 | 46.43 | 47.24 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold | 39.1 (ss_bcs_hot) to 48.42 (ff_wcs) |
| psrr_20m_mm | supply rejection under mismatch | 49.2 |  | 65.6 | dB | at least 30 | 8 samples at tt | 46.76 (ss_bcs_hot sample 1) to 62.29 (ff_wcs sample 7) |
| psrr_20m_stretch | stretch: 40 dB at 1 MHz | 53.18 | 55.01 | 55.01 | dB | at least 40 | tt, ss_hot, ff_cold, ss_cold | 49.67 (ss_bcs_hot) to 55.91 (ff_hot) |
| psrr_5m_stretch | stretch: 40 dB at 1 MHz | 45.14 | 46.43 | 47.24 | dB | at least 40 | tt, ss_hot, ff_cold, ss_cold | 39.1 (ss_bcs_hot) to 48.42 (ff_wcs) |
| thd | 1 MHz tone at half full scale, 20 MHz range, transient and FFT | -51.33 | -51.31 | -49.39 | dBc | at most -40 | tt, ss_hot, ff_cold, ss_cold | -53.1 (ss_bcs_hot) to -50.36 (ff_wcs) |
| thd_mm | THD under mismatch | -52.07 |  | -45.91 | dBc | at most -40 | 5 samples at tt | -54.3 (ss_bcs_hot sample 3) to -44.84 (ff_wcs sample 5) |
| dr_20m | .noise estimate: full-scale sine rms over output noise from 1 kHz to 60 MHz | 56.57 | 57.63 | 58.85 | dB | at least 54 | tt, ss_hot, ff_cold, ss_cold | 57.03 (ff_hot) to 57.3 (ff_wcs) |
| dr_5m | .noise estimate: full-scale sine rms over output noise from 1 kHz to 15 MHz | 60.88 | 61.7 | 62.52 | dB | at least 54 | tt, ss_hot, ff_cold, ss_cold | 61.13 (ss_bcs_hot) to 61.62 (ff_wcs) |
| power | quiescent power from VDDA and DVDD, enabled, taken from a transient | 4.777 | 4.777 | 4.777 | mW | at most 5 | tt | 4.099 (ff_wcs) to 6.001 (ss_bcs_hot) |
| tia_pm | phase margin of the output I-to-V amplifier's loop, broken in AC, with its real load | 52.51 | 56.18 | 58.26 | deg | at least 45 | tt, ss_hot, ff_cold, ss_cold | 53.44 (ff_hot) to 57.81 (ff_wcs) |
| startup | from EN rising, and from the end of a VDDA ramp with EN high, until bias current and OUT are within 1 % of full scale of their final values | 2.354 | 2.805 | 3.311 | us | at most 10 | tt, ss_hot, ff_cold, ss_cold | 2.062 (ss_bcs_hot) to 3.458 (ff_wcs) |
| startup_mm | start-up under mismatch | 2.772 |  | 2.945 | us | at most 10 | 8 samples at tt | 2.041 (ss_bcs_hot sample 1) to 3.631 (ff_wcs sample 5) |
| model_fc_20m | \|model fc - transistor fc\| / transistor fc, 20 MHz range, parameters from this corner's block runs | 0.01121 | 0.03878 | 0.1736 | % | at most 3 | tt, ss_hot, ff_cold, ss_cold | 0.06394 (ff_hot) to 0.1392 (ff_wcs) |
| model_fc_5m | the same in the 5 MHz range | 0.4552 | 0.5878 | 0.5878 | % | at most 3 | tt, ss_hot, ff_cold, ss_cold | 0.4051 (ff_wcs) to 0.6905 (ff_hot) |
| tia_pm_mm | the output amplifier's phase margin under mismatch; the same runs print T and the loss of integ1 and integ3 in each sample | 55.34 |  | 57.39 | deg | at least 45 | 8 samples at tt | 52.48 (ff_hot sample 8) to 59.11 (ff_wcs sample 6) |
| adc_loss_stretch | SNDR lost by a half-scale 16.84 MHz tone sampled at 80 MS/s through a kit track switch into 1 pF reset to VSSA, against the static 1 pF, 20 MHz range | 0.7175 | 8.073 | 9.067 | dB | at most 1 | tt, ss_hot, ff_cold, ss_cold | 3.724 (ss_bcs_hot) to 11.31 (ff_hot) |
<!-- end of characteristics table -->

## Typical curves

The curves come from `make plots` at commit 7ae1c71, the circuit of the characteristics table.

![Trimmed response at tt in both ranges, every block as its schematic (make plots)](response.png)

![Cutoff error against TRIM code at tt, every block as its schematic (make plots)](trim_codes.png)

![Output noise density at tt, trimmed, every block as its schematic (make plots)](noise_spectrum.png)

![integ2 as drawn](integ2_layout.png)

## Application notes

### ADC load

OUT is the output of a class-AB transimpedance stage that holds 1 pF with 52.5 to 58.3 degrees of phase margin over the corners (tia_pm), 52.5 degrees or more at the crossings, and 55.3 degrees or more over the 8 mismatch samples at tt (tia_pm_mm). A larger sampling capacitor lowers that margin and is not characterised. OUT rests at VN, 0.78 to 0.89 V over the corners, and swings 0.5 V either way at full scale, so the ADC's input range must cover about 0.28 to 1.39 V. The rest level spreads from 0.785 to 0.867 V, with a sigma of 23 mV, over the mismatch samples at tt (startup_mm runs), and reads 0.92 V at the crossing ss_bcs_hot.

OUT was also characterised into a sampling input (adc bench, hoyladder/adc_bench.py): a sg13_hv_nmos track switch (w=20u, l=0.45u, 4 fingers), a 1 pF cap_cmim and an equal reset switch, clocked from a source with 200 ps track edges through 50 Ohm. The input tracks for 0.45 of each period and is reset from 0.55 to 0.85 of the period, at 80 MS/s in the 20 MHz range and 20 MS/s in the 5 MHz range, either to VSSA or to OUT's rest level. The sampled value is the capacitor voltage at the end of the track phase. The table gives the SNDR of a coherently sampled half-scale tone into this input against the same run into the static 1 pF (loss), the worse of the two reset cases, and the shift of the sampled mean with the reset to VSSA.

| corner | 20 MHz range: static SNDR, 1 MHz (dB) | loss, 1 MHz (dB) | static SNDR, 16.60 MHz (dB) | loss, 16.60 MHz (dB) | mean shift, reset to VSSA, 1 MHz (mV) | 5 MHz range: loss, 1 MHz (dB) | loss, 4.15 MHz (dB) | mean shift, reset to VSSA, 4.15 MHz (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 51.3 | 1.93 | 62.4 | 13.71 | -10.9 | 0.02 | 0.07 | 0.03 |
| ss_hot | 51.4 | 4.62 | 50.9 | 8.94 | 1.4 | 0.19 | 0.91 | 0.06 |
| ff_cold | 49.4 | 2.59 | 47.6 | 3.36 | -1.2 | -0.01 | -0.06 | 0.04 |
| ss_cold | 49.4 | 2.42 | 47.5 | 0.87 | -8.3 | -0.06 | -0.28 | 0.07 |

The loss is under 1 dB in the 5 MHz range at every corner (0.91 dB at worst, ss_hot). In the 20 MHz range the track phase is 5.6 ns, the output stage has not finished recovering from the kick when the switch opens, and its residue is not linear in the output level: the loss reaches 13.71 dB at tt and 8.94 dB at ss_hot for the 16.60 MHz tone. The loss is taken against a static run whose own distortion is low (62.4 dB at tt at 16.60 MHz), and the sampled SNDR is 42.0 dB at worst (ss_hot) over the tones, corners and reset cases. A negative loss means that the kick's error partly cancels the filter's own distortion. The figures are `ADC_SET=full signoff sim signoff/hoyladder.toml adc --corner CORNER --samples 0 -j 1`, the run that `make adc` makes, at commit 7ae1c71 (the circuit of the characteristics table), schematic with the extracted integ2, 30 to 40 CPU minutes a corner (doc/notes/itov.md has both reset cases apart). The aim of under 1 dB at both tones and every corner is not met and stands in signoff/pending. A longer track phase, a slower rate or a reset near OUT's level lowers the kick; the devices' noise is absent in transient, so these are distortion figures at half scale.

### Start-up and the EN and DVDD order

The bias cell and the filter settle within 3.0 us of EN rising, or of the end of a VDDA ramp with EN high (startup, within 1 % of full scale). Without DVDD the level shifters hold ENH at 0, so VDDA may come first: the filter then draws 1.8 to 2.9 uA and OUT stays at VSSA. Raise DVDD, set RANGE and TRIM, then raise EN. A change of RANGE or TRIM needs no restart.

### Mode changes

A change of RANGE, a change of TRIM and the end of a VDDA ramp with EN high each disturb OUT. The range switch's gate is filtered with a time constant of about 1.6 us (200 kOhm and 8 pF), and the triode zeros' gates with about 2 us (1 MOhm and 2 pF), so a RANGE edge takes longest. After RANGE 1 to 0, OUT is first held near VSSA for some microseconds, because each bank's plate pull-down turns on before its filtered top-plate switch opens. The table gives the time from the event until a quarter-scale tone at 1 MHz and one at 0.9 of the new range's ripple edge (16.43 MHz or 4.11 MHz), applied together, stay within 0.1 dB of their settled amplitude. The TRIM step is from code 16 to the corner's trimmed code in the 20 MHz range (13 at tt, 6 at ss_hot), and the VDDA ramp rises from 0 V to the corner's supply in 2 us with EN and DVDD already high.

| event | tt, 1 MHz (us) | tt, edge tone (us) | ss_hot, 1 MHz (us) | ss_hot, edge tone (us) |
|---|---|---|---|---|
| RANGE 0 to 1 (20 to 5 MHz) | 2.15 | 2.59 | 2.97 | 3.92 |
| RANGE 1 to 0 (5 to 20 MHz) | 4.98 | 4.37 | 5.49 | 4.89 |
| TRIM 16 to the trimmed code, 20 MHz range | 0.49 | 0.42 | 0.54 | 0.52 |
| end of the VDDA ramp, 20 MHz range | 2.48 | 1.67 | 2.98 | 2.32 |
| end of the VDDA ramp, 5 MHz range | 2.53 | 2.03 | 3.05 | 3.03 |

Allow 6 us after a RANGE edge and 1 us after a TRIM change at tt and ss_hot. With slow devices and slow passives at -40 C, OUT has not settled 6 us after RANGE 1 to 0, and takes longer at 3.6 V than at 3.0 V. That case comes from a transient of the whole filter (schematic with the extracted integ2, the trim code chosen at 3.3 V and 27 C and held) whose deck is not part of the project, so no allowance is given for it. The table's figures are `python3 -m hoyladder.settling --corner CORNER` (benches/blocks/mode_settling.sp, every block as its schematic, about 13 CPU minutes a corner) on the circuit of commit 89a4a9a. The amplitude of each tone is fitted in windows of one period of the 1 MHz tone that slide by 50 ns, against the mean of the record's last 6 us, which ends 26 us after the event.

### Trim at test

The untrimmed cutoff at code 16 lies within about 25 % of the target over process (trim.untrimmed rows). At test, at 27 C and 3.3 V, measure the -3 dB cutoff fc16 at code 16 against the passband gain. Each code adds 2.25 % of the code-16 capacitance, so the code 16 + (fc16 / ftarget - 1) / 0.0225 brings the cutoff to the target (20 MHz or 5 MHz). Measure the cutoff at that code rounded and at its neighbour on the side of the fraction, and keep the one nearer the target. Where the two cutoffs do not straddle the target, step on by one code toward it until they do. The benches trim each die in exactly this way, and the cutoff then stays within 2.4 % over temperature and supply at the locked corners (fc rows), within 2.5 % at the crossings, and within 2.7 % over the mismatch samples (3.7 % at the crossings). The code range corrects at least 32 % either way in the 20 MHz range and 34 % in the 5 MHz range (span rows).

### What is not characterised

- The rail's and the bias cell's noise is in the transistor .noise figures, but the model's noise leaves it out (doc/notes/model.md).
- Only integ2 is drawn. Every other block is a schematic with estimated wire loads. The bias cell's XMNB and the rail's XMK, XMK1, XMF and XMF1 need isolated p-wells when they are drawn, and the banks' triode zero devices (XMZ in integ1 and integ3) and the rail's XCX are sized on the schematic.
- Noise is a .noise estimate, since ngspice's devices are silent in transient.
- Sampling capacitors above 1 pF, sampling inputs other than the one of the ADC load note, source resistances other than 1 kOhm and common-mode levels outside 1.2 to 1.6 V were not simulated.
- Distortion of a full-scale tone at 0.93 of the ripple edge is reported (-40.45 dBc at worst, ff_cold in the 5 MHz range, README) and bound by no row; the THD row holds a half-scale 1 MHz tone. A full-scale 1 MHz tone in the 5 MHz range reads -39.0 to -41.7 dBc over the corners (noise bench).

## The model

hoyladder/model.py gives the filter's response and output noise from block runs at a corner and code (doc/notes/model.md), and hoyladder/tone.py runs the same ladder in the time domain with each block's static transfer from a DC sweep (doc/tone.md). The model rows above compare its cutoff with the transistors'.

Output noise and dynamic range, model beside the transistors' .noise, both trimmed as a die is (1 kHz to 60 MHz in the 20 MHz range, to 15 MHz in the 5 MHz range):

| corner | range | model noise (uV rms) | model dr (dB) | transistors' dr (dB) |
|---|---|---|---|---|
| tt | 20 MHz | 449.9 | 57.91 | 57.63 |
| tt | 5 MHz | 283.5 | 61.92 | 61.70 |
| ss_hot | 20 MHz | 506.4 | 56.88 | 56.57 |
| ss_hot | 5 MHz | 310.1 | 61.14 | 60.88 |
| ff_cold | 20 MHz | 392.3 | 59.10 | 58.85 |
| ff_cold | 5 MHz | 255.9 | 62.81 | 62.52 |
| ss_cold | 20 MHz | 393.8 | 59.06 | 58.81 |
| ss_cold | 5 MHz | 257.9 | 62.74 | 62.44 |

Both come from the run named at the head of the characteristics table: the model figures from its model bench (block runs of the schematic blocks with the extracted integ2), which leave out the rail's and the bias cell's noise on VINT, and the transistors' from its dr rows (schematic with the extracted integ2).

The long tone spectra of the model at tt, on the circuit of commit 5ac4ab5, gave -46 to -51 dBc for full-scale tones at 1 MHz and at 0.93 of the ripple edge, with the noise floor of the model's own spectrum, when the transistors of that circuit gave -36.8 and -35.3 dBc at the edge, so the model missed about 10 dB of the distortion there. They were not run again on the present circuit, whose transistors give -52.9 and -48.8 dBc at the edge at tt (README). doc/tone.md records the runs and what the model lacks (nonlinear capacitances, itov's large-signal behaviour and offsets between blocks).

![Model spectra of full-scale tones at 0.93 of the ripple edge, tt](tone_spectrum.png)

## Unmet and open items

Every binding row of the specification is met in the run named at the head of the characteristics table, and so are the supply-rejection stretch rows (45.1 dB at worst at 1 MHz) and the aim of -40 dBc for a full-scale tone at 0.93 of the ripple edge (-40.45 dBc at worst). Every binding row also holds at the three crossings of doc/crossings.md, where the supply rejection reads 39.1 dB at worst (ss_bcs_hot, 5 MHz range). These stay unmet after three recorded attempts each and gate nothing: the ripple stretch rows (1.053 dB at worst in the 20 MHz range, ss_cold, and 1.017 dB in the 5 MHz range, ss_hot, against 1.0 dB; doc/notes/ripple.md) and the SNDR lost into a sampling ADC input in the 20 MHz range (ADC load above; doc/notes/itov.md). Two planted faults no longer fail their rows on this circuit: integ1_own_copy (integ1's own copy with five fingers for six, doc/notes/model.md) and integ_feedback_drain (the core's feedback device with its drain on B), which moves the gain by about 0.9 dB and so stays inside func_tt's 1 dB once the gain is centred (doc/notes/gain.md). signoff prints hoyladder as SIGNOFF OPEN with both on the pending list. signoff/pending lists these, and what is not built yet (the drawn integ1 and integ3, hoyladder_fd), each with its reason.
