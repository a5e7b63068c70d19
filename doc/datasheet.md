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

<!-- characteristics table, written by python3 -m hoyladder.tables from signoff's spec/values.csv -->
From the `.ci/run` of 2026-12-24 on a clean clone at commit d6852a9 (8 cores, 817 s, SIGNOFF OPEN for hoyladder with the fault integ1_own_copy on the pending list, SIGNOFF PASS for integ2).

| row | parameter | min | typ | max | unit | limit | over |
|---|---|---|---|---|---|---|---|
| func_tt | whole filter in transient from a supply ramp: 1 MHz half-scale tone, passband gain against the nominal 0 dB, 20 MHz range | -0.67 | -0.67 | -0.67 | dB | -1 to 1 | tt |
| func | the same transient at every corner | -0.7127 | -0.67 | -0.6192 | dB | -1 to 1 | tt, ss_hot, ff_cold, ss_cold |
| ripple_20m | max minus min of \|H\| from 10 kHz to 0.913 x the measured -3 dB cutoff, 20 MHz range, trimmed | 1.007 | 1.032 | 1.053 | dB | at most 1.5 | tt, ss_hot, ff_cold, ss_cold |
| ripple_5m | the same in the 5 MHz range | 0.9963 | 1.012 | 1.018 | dB | at most 1.5 | tt, ss_hot, ff_cold, ss_cold |
| ripple_20m_mm | ripple under mismatch, each sample trimmed as a die is | 1.021 |  | 1.142 | dB | at most 1.5 | 8 samples at tt |
| ripple_5m_mm | ripple under mismatch, 5 MHz range | 1.001 |  | 1.117 | dB | at most 1.5 | 8 samples at tt |
| ripple_20m_stretch | stretch: 1.0 dB ripple | 1.007 | 1.032 | 1.053 | dB | at most 1 | tt, ss_hot, ff_cold, ss_cold |
| ripple_5m_stretch | stretch: 1.0 dB ripple | 0.9963 | 1.012 | 1.018 | dB | at most 1 | tt, ss_hot, ff_cold, ss_cold |
| fc_20m | \|fc - 20 MHz\| / 20 MHz, code chosen at 27 C and 3.3 V, held at -40 and 85 C and at 3.0 and 3.6 V | 0.6778 | 1.508 | 1.663 | % | at most 5 | tt, ss_hot, ff_cold, ss_cold |
| fc_5m | \|fc - 5 MHz\| / 5 MHz, as fc_20m | 0.3147 | 0.4744 | 2.442 | % | at most 5 | tt, ss_hot, ff_cold, ss_cold |
| fc_20m_mm | cutoff after trim under mismatch, each sample trimmed as a die is | 0.8426 |  | 2.529 | % | at most 5 | 8 samples at tt |
| fc_5m_mm | cutoff after trim under mismatch, 5 MHz range | 0.6349 |  | 2.686 | % | at most 5 | 8 samples at tt |
| span_20m | cutoff error that the codes can correct from code 16: the lesser of fc16/fc31 - 1 and 1 - fc16/fc0, 20 MHz range | 32.46 | 32.93 | 33.22 | % | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| span_5m | the same in the 5 MHz range | 34.28 | 34.64 | 34.78 | % | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| untrimmed_20m | reported, not bound: cutoff error at the mid code before trim | -24.97 | -9.436 | 10.16 | % | none | tt, ss_hot, ff_cold, ss_cold |
| untrimmed_5m | reported, not bound: cutoff error at the mid code before trim | -22.43 | -6.618 | 13.7 | % | none | tt, ss_hot, ff_cold, ss_cold |
| atten_20m | passband gain minus gain at 60 MHz, trimmed | 35.42 | 35.89 | 35.89 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| atten_5m | passband gain minus gain at 15 MHz, trimmed | 36.34 | 36.34 | 36.98 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| psrr_20m | 1 MHz ripple on VDDA, referred to the output through the signal gain, 20 MHz range | 50.27 | 52.52 | 52.52 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| psrr_5m | the same in the 5 MHz range | 43.68 | 45.37 | 45.73 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| psrr_20m_mm | supply rejection under mismatch | 48.28 |  | 56.39 | dB | at least 30 | 8 samples at tt |
| psrr_20m_stretch | stretch: 40 dB at 1 MHz | 50.27 | 52.52 | 52.52 | dB | at least 40 | tt, ss_hot, ff_cold, ss_cold |
| psrr_5m_stretch | stretch: 40 dB at 1 MHz | 43.68 | 45.37 | 45.73 | dB | at least 40 | tt, ss_hot, ff_cold, ss_cold |
| thd | 1 MHz tone at half full scale, 20 MHz range, transient and FFT | -51.31 | -51.31 | -49.37 | dBc | at most -40 | tt, ss_hot, ff_cold, ss_cold |
| thd_mm | THD under mismatch | -52.03 |  | -45.92 | dBc | at most -40 | 5 samples at tt |
| dr_20m | .noise estimate: full-scale sine rms over output noise from 1 kHz to 60 MHz | 57.22 | 58.26 | 59.48 | dB | at least 54 | tt, ss_hot, ff_cold, ss_cold |
| dr_5m | .noise estimate: full-scale sine rms over output noise from 1 kHz to 15 MHz | 61.48 | 62.32 | 63.08 | dB | at least 54 | tt, ss_hot, ff_cold, ss_cold |
| power | quiescent power from VDDA and DVDD, enabled, taken from a transient | 4.774 | 4.774 | 4.774 | mW | at most 5 | tt |
| tia_pm | phase margin of the output I-to-V amplifier's loop, broken in AC, with its real load | 53.2 | 56.85 | 58.89 | deg | at least 45 | tt, ss_hot, ff_cold, ss_cold |
| startup | from EN rising, and from the end of a VDDA ramp with EN high, until bias current and OUT are within 1 % of full scale of their final values | 2.011 | 2.479 | 3.003 | us | at most 10 | tt, ss_hot, ff_cold, ss_cold |
| startup_mm | start-up under mismatch | 2.453 |  | 2.573 | us | at most 10 | 8 samples at tt |
| model_fc_20m | \|model fc - transistor fc\| / transistor fc, 20 MHz range, parameters from this corner's block runs | 0.0108 | 0.03792 | 0.1916 | % | at most 3 | tt, ss_hot, ff_cold, ss_cold |
| model_fc_5m | the same in the 5 MHz range | 0.4545 | 0.5954 | 0.5954 | % | at most 3 | tt, ss_hot, ff_cold, ss_cold |
| tia_pm_mm | the output amplifier's phase margin under mismatch; the same runs print T and the loss of integ1 and integ3 in each sample | 56 |  | 58.09 | deg | at least 45 | 8 samples at tt |
| adc_loss_stretch | SNDR lost by a half-scale 16.84 MHz tone sampled at 80 MS/s through a kit track switch into 1 pF reset to VSSA, against the static 1 pF, 20 MHz range | 0.3654 | 6.159 | 8.596 | dB | at most 1 | tt, ss_hot, ff_cold, ss_cold |
<!-- end of characteristics table -->

## Typical curves

![Trimmed response at tt in both ranges, every block as its schematic (make plots)](response.png)

![Cutoff error against TRIM code at tt, every block as its schematic (make plots)](trim_codes.png)

![Output noise density at tt, trimmed, every block as its schematic (make plots)](noise_spectrum.png)

![integ2 as drawn](integ2_layout.png)

## Application notes

### ADC load

OUT is the output of a class-AB transimpedance stage that holds 1 pF with 53.2 to 58.9 degrees of phase margin over the corners (tia_pm) and 56.0 degrees or more over the 8 mismatch samples at tt (tia_pm_mm). A larger sampling capacitor lowers that margin and is not characterised. OUT rests at VN, 0.78 to 0.89 V over the corners, and swings 0.5 V either way at full scale, so the ADC's input range must cover about 0.28 to 1.39 V. The rest level spreads from 0.787 to 0.864 V, with a sigma of 21 mV, over the mismatch samples at tt (startup_mm runs).

OUT was also characterised into a sampling input (adc bench, hoyladder/adc_bench.py): a sg13_hv_nmos track switch (w=20u, l=0.45u, 4 fingers), a 1 pF cap_cmim and an equal reset switch, clocked from a source with 200 ps track edges through 50 Ohm. The input tracks for 0.45 of each period and is reset from 0.55 to 0.85 of the period, at 80 MS/s in the 20 MHz range and 20 MS/s in the 5 MHz range, either to VSSA or to OUT's rest level. The sampled value is the capacitor voltage at the end of the track phase. The table gives the SNDR of a coherently sampled half-scale tone into this input against the same run into the static 1 pF (loss), the worse of the two reset cases, and the shift of the sampled mean with the reset to VSSA.

| corner | 20 MHz range: static SNDR, 1 MHz (dB) | loss, 1 MHz (dB) | static SNDR, 16.60 MHz (dB) | loss, 16.60 MHz (dB) | mean shift, reset to VSSA, 1 MHz (mV) | 5 MHz range: loss, 1 MHz (dB) | loss, 4.15 MHz (dB) | mean shift, reset to VSSA, 4.15 MHz (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 51.3 | 1.45 | 62.5 | 12.87 | -10.0 | 0.01 | 0.05 | 0.03 |
| ss_hot | 51.3 | 3.87 | 51.2 | 8.59 | 1.3 | 0.17 | 0.85 | 0.06 |
| ff_cold | 49.4 | 2.01 | 47.5 | 2.88 | -0.4 | -0.01 | -0.06 | 0.04 |
| ss_cold | 49.4 | 1.36 | 47.4 | 0.49 | -6.9 | -0.05 | -0.26 | 0.07 |

The loss is under 1 dB in the 5 MHz range at every corner (0.85 dB at worst). In the 20 MHz range the track phase is 5.6 ns, the output stage has not finished recovering from the kick when the switch opens, and its residue is not linear in the output level: the loss reaches 12.87 dB at tt and 8.59 dB at ss_hot for the 16.60 MHz tone. The loss is taken against a static run whose own distortion is low (62.5 dB at tt at 16.60 MHz), and the sampled SNDR of that tone is 42.6 dB at worst (ss_hot) over the corners and reset cases. A negative loss means that the kick's error partly cancels the filter's own distortion. The figures are `make adc ADC_CORNER=CORNER ADC_SET=full` at commit 2c86cd2 (the same circuit and bench as the commit of the characteristics table), schematic with the extracted integ2, about 30 CPU minutes a corner (doc/notes/itov.md has both reset cases apart). The aim of under 1 dB at both tones and every corner is not met and stands in signoff/pending. A longer track phase, a slower rate or a reset near OUT's level lowers the kick; the devices' noise is absent in transient, so these are distortion figures at half scale.

### Start-up and the EN and DVDD order

The bias cell and the filter settle within 3.0 us of EN rising, or of the end of a VDDA ramp with EN high (startup, within 1 % of full scale). Without DVDD the level shifters hold ENH at 0, so VDDA may come first: the filter then draws 1.8 to 2.9 uA and OUT stays at VSSA. Raise DVDD, set RANGE and TRIM, then raise EN. A change of RANGE or TRIM needs no restart.

### Mode changes

A change of RANGE, a change of TRIM and the end of a VDDA ramp with EN high each leave OUT settling for some microseconds. The range switch's gate is filtered with a time constant of about 1.6 us (200 kOhm and 8 pF), and the triode zeros' gates with about 2 us (1 MOhm and 2 pF), so a RANGE edge takes longest. The table gives the time from the event until a quarter-scale tone at 1 MHz and one at 0.9 of the new range's ripple edge (16.43 MHz or 4.11 MHz), applied together, stay within 0.1 dB of their settled amplitude. The TRIM step is from code 16 to the corner's trimmed code in the 20 MHz range (13 at tt, 6 at ss_hot), and the VDDA ramp rises from 0 V to the corner's supply in 2 us with EN and DVDD already high.

| event | tt, 1 MHz (us) | tt, edge tone (us) | ss_hot, 1 MHz (us) | ss_hot, edge tone (us) |
|---|---|---|---|---|
| RANGE 0 to 1 (20 to 5 MHz) | 2.15 | 2.59 | 2.97 | 3.92 |
| RANGE 1 to 0 (5 to 20 MHz) | 4.98 | 4.37 | 5.49 | 4.89 |
| TRIM 16 to the trimmed code, 20 MHz range | 0.49 | 0.42 | 0.54 | 0.52 |
| end of the VDDA ramp, 20 MHz range | 2.48 | 1.67 | 2.98 | 2.32 |
| end of the VDDA ramp, 5 MHz range | 2.53 | 2.03 | 3.05 | 3.03 |

Allow 6 us after a RANGE edge and 1 us after a TRIM change before the output is used. The figures are `python3 -m hoyladder.settling --corner CORNER` (benches/blocks/mode_settling.sp, every block as its schematic, about 13 CPU minutes a corner) on the circuit of commit 89a4a9a. The amplitude of each tone is fitted in windows of one period of the 1 MHz tone that slide by 50 ns, against the mean of the record's last 6 us, which ends 26 us after the event.

### Trim at test

The untrimmed cutoff at code 16 lies within about 20 % of the target over process (trim.untrimmed rows). At test, at 27 C and 3.3 V, measure the -3 dB cutoff fc16 at code 16 against the passband gain. Each code adds 2.25 % of the code-16 capacitance, so the code 16 + (fc16 / ftarget - 1) / 0.0225 brings the cutoff to the target (20 MHz or 5 MHz). Measure the cutoff at that code rounded and at its neighbour on the side of the fraction, and keep the one nearer the target. Where the two cutoffs do not straddle the target, step on by one code toward it until they do. The benches trim each die in exactly this way, and the cutoff then stays within 2.5 % over temperature and supply at the locked corners (fc rows) and within 2.7 % over the mismatch samples. The code range corrects at least 32 % either way in the 20 MHz range and 34 % in the 5 MHz range (span rows).

### What is not characterised

- The rail's and the bias cell's noise is in the transistor .noise figures, but the model's noise leaves it out (doc/notes/model.md).
- Only integ2 is drawn. Every other block is a schematic with estimated wire loads. The bias cell's XMNB and the rail's XMK, XMK1, XMF and XMF1 need isolated p-wells when they are drawn, and the banks' triode zero devices (XMZ in integ1 and integ3) and the rail's XCX are sized on the schematic.
- Noise is a .noise estimate, since ngspice's devices are silent in transient.
- Sampling capacitors above 1 pF, sampling inputs other than the one of the ADC load note, source resistances other than 1 kOhm and common-mode levels outside 1.2 to 1.6 V were not simulated.
- Distortion of a full-scale tone at 0.93 of the ripple edge is reported (-40.4 dBc at worst, ff_cold in the 5 MHz range, README) and bound by no row; the THD row holds a half-scale 1 MHz tone. A full-scale 1 MHz tone in the 5 MHz range reads -39.0 to -41.7 dBc over the corners (noise bench).

## The model

hoyladder/model.py gives the filter's response and output noise from block runs at a corner and code (doc/notes/model.md), and hoyladder/tone.py runs the same ladder in the time domain with each block's static transfer from a DC sweep (doc/tone.md). The model rows above compare its cutoff with the transistors'.

Output noise and dynamic range, model beside the transistors' .noise, both trimmed as a die is (1 kHz to 60 MHz in the 20 MHz range, to 15 MHz in the 5 MHz range):

| corner | range | model noise (uV rms) | model dr (dB) | transistors' dr (dB) |
|---|---|---|---|---|
| tt | 20 MHz | 418.3 | 58.54 | 58.26 |
| tt | 5 MHz | 264.1 | 62.53 | 62.32 |
| ss_hot | 20 MHz | 470.6 | 57.52 | 57.22 |
| ss_hot | 5 MHz | 288.8 | 61.76 | 61.48 |
| ff_cold | 20 MHz | 364.8 | 59.73 | 59.48 |
| ff_cold | 5 MHz | 238.2 | 63.43 | 63.08 |
| ss_cold | 20 MHz | 366.2 | 59.69 | 59.44 |
| ss_cold | 5 MHz | 240.1 | 63.36 | 63.00 |

Both come from the run named at the head of the characteristics table: the model figures from its model bench (block runs of the schematic blocks with the extracted integ2), which leave out the rail's and the bias cell's noise on VINT, and the transistors' from its dr rows (schematic with the extracted integ2).

The long tone spectra of the model at tt, on the circuit of commit 5ac4ab5, gave -46 to -51 dBc for full-scale tones at 1 MHz and at 0.93 of the ripple edge, with the noise floor of the model's own spectrum, when the transistors of that circuit gave -36.8 and -35.3 dBc at the edge, so the model missed about 10 dB of the distortion there. They were not run again on the present circuit, whose transistors give -52.8 and -48.8 dBc at the edge at tt (README). doc/tone.md records the runs and what the model lacks (nonlinear capacitances, itov's large-signal behaviour and offsets between blocks).

![Model spectra of full-scale tones at 0.93 of the ripple edge, tt](tone_spectrum.png)

## Unmet and open items

Every binding row of the specification is met in the run named at the head of the characteristics table, and so are the supply-rejection stretch rows (43.7 dB at worst at 1 MHz) and the aim of -40 dBc for a full-scale tone at 0.93 of the ripple edge (-40.4 dBc at worst). These stay unmet after three recorded attempts each and gate nothing: the ripple stretch rows (1.053 dB at worst in the 20 MHz range, ss_cold, and 1.018 dB in the 5 MHz range, ss_hot, against 1.0 dB; doc/notes/ripple.md) and the SNDR lost into a sampling ADC input in the 20 MHz range (ADC load above; doc/notes/itov.md). The planted fault integ1_own_copy (integ1's own copy with five fingers for six) no longer fails a row on this circuit, and signoff prints hoyladder as SIGNOFF OPEN with it on the pending list (doc/notes/model.md). signoff/pending lists these, and what is not built yet (the drawn integ1 and integ3, hoyladder_fd), each with its reason.
