# hoyladder datasheet

hoyladder is a third-order 1 dB Chebyshev lowpass for the anti-alias path in front of a microcontroller's ADC on IHP SG13G2. It takes a differential voltage, turns it into current, filters it in a current-mode ladder of three complementary self-biased integrators and returns a single-ended voltage into the ADC's sampling capacitor. A pin selects a cutoff of 20 MHz or 5 MHz, and a 5-bit code trims the cutoff at test. It runs from a 3.0 to 3.6 V analog rail from -40 to 85 C and draws 3.94 mW at 3.3 V and 27 C. Every figure in this datasheet comes from the run named at the head of the characteristics table, with integ2 extracted and every other block as its schematic, unless its text names another run or the model.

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

<!-- characteristics table, written by python3 -m hoyladder.tables from signoff's spec/values.csv -->
From the `.ci/run` of 2026-12-23 on a clean clone at commit 5ac4ab5 (8 cores, 1034 s, SIGNOFF PASS for hoyladder and integ2).

| row | parameter | min | typ | max | unit | limit | over |
|---|---|---|---|---|---|---|---|
| func_tt | whole filter in transient from a supply ramp: 1 MHz half-scale tone, passband gain against the nominal 0 dB, 20 MHz range | -0.4936 | -0.4936 | -0.4936 | dB | -1 to 1 | tt |
| func | the same transient at every corner | -0.5323 | -0.4936 | -0.4419 | dB | -1 to 1 | tt, ss_hot, ff_cold, ss_cold |
| ripple_20m | max minus min of \|H\| from 10 kHz to 0.913 x the measured -3 dB cutoff, 20 MHz range, trimmed | 1.023 | 1.117 | 1.255 | dB | at most 1.5 | tt, ss_hot, ff_cold, ss_cold |
| ripple_5m | the same in the 5 MHz range | 1.019 | 1.019 | 1.062 | dB | at most 1.5 | tt, ss_hot, ff_cold, ss_cold |
| ripple_20m_mm | ripple under mismatch, each sample trimmed as a die is | 1.062 |  | 1.226 | dB | at most 1.5 | 8 samples at tt |
| ripple_5m_mm | ripple under mismatch, 5 MHz range | 1.01 |  | 1.07 | dB | at most 1.5 | 8 samples at tt |
| ripple_20m_stretch | stretch: 1.0 dB ripple | 1.023 | 1.117 | 1.255 | dB | at most 1 | tt, ss_hot, ff_cold, ss_cold |
| ripple_5m_stretch | stretch: 1.0 dB ripple | 1.019 | 1.019 | 1.062 | dB | at most 1 | tt, ss_hot, ff_cold, ss_cold |
| fc_20m | \|fc - 20 MHz\| / 20 MHz, code chosen at 27 C and 3.3 V, held at -40 and 85 C and at 3.0 and 3.6 V | 0.33 | 1.023 | 1.031 | % | at most 5 | tt, ss_hot, ff_cold, ss_cold |
| fc_5m | \|fc - 5 MHz\| / 5 MHz, as fc_20m | 0.8924 | 1.135 | 2.236 | % | at most 5 | tt, ss_hot, ff_cold, ss_cold |
| fc_20m_mm | cutoff after trim under mismatch, each sample trimmed as a die is | 0.5602 |  | 3.465 | % | at most 5 | 8 samples at tt |
| fc_5m_mm | cutoff after trim under mismatch, 5 MHz range | 0.8663 |  | 3.096 | % | at most 5 | 8 samples at tt |
| span_20m | cutoff error that the codes can correct from code 16: the lesser of fc16/fc31 - 1 and 1 - fc16/fc0, 20 MHz range | 33.25 | 33.69 | 33.97 | % | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| span_5m | the same in the 5 MHz range | 35.1 | 35.51 | 35.66 | % | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| untrimmed_20m | reported, not bound: cutoff error at the mid code before trim | -18.6 | -2.484 | 18.09 | % | none | tt, ss_hot, ff_cold, ss_cold |
| untrimmed_5m | reported, not bound: cutoff error at the mid code before trim | -18.02 | -1.399 | 19.95 | % | none | tt, ss_hot, ff_cold, ss_cold |
| atten_20m | passband gain minus gain at 60 MHz, trimmed | 35.37 | 35.79 | 36.27 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| atten_5m | passband gain minus gain at 15 MHz, trimmed | 36.18 | 36.35 | 37.74 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| psrr_20m | 1 MHz ripple on VDDA, referred to the output through the signal gain, 20 MHz range | 38.44 | 40.4 | 42.46 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| psrr_5m | the same in the 5 MHz range | 35.77 | 37.92 | 38.39 | dB | at least 30 | tt, ss_hot, ff_cold, ss_cold |
| psrr_20m_mm | supply rejection under mismatch | 39.53 |  | 42.14 | dB | at least 30 | 8 samples at tt |
| psrr_20m_stretch | stretch: 40 dB at 1 MHz | 38.44 | 40.4 | 42.46 | dB | at least 40 | tt, ss_hot, ff_cold, ss_cold |
| psrr_5m_stretch | stretch: 40 dB at 1 MHz | 35.77 | 37.92 | 38.39 | dB | at least 40 | tt, ss_hot, ff_cold, ss_cold |
| thd | 1 MHz tone at half full scale, 20 MHz range, transient and FFT | -51.53 | -51.14 | -49 | dBc | at most -40 | tt, ss_hot, ff_cold, ss_cold |
| thd_mm | THD under mismatch | -55.2 |  | -50.09 | dBc | at most -40 | 5 samples at tt |
| dr_20m | .noise estimate: full-scale sine rms over output noise from 1 kHz to 60 MHz | 57.06 | 58.12 | 59.35 | dB | at least 54 | tt, ss_hot, ff_cold, ss_cold |
| dr_5m | .noise estimate: full-scale sine rms over output noise from 1 kHz to 15 MHz | 61.27 | 62.18 | 63.11 | dB | at least 54 | tt, ss_hot, ff_cold, ss_cold |
| power | quiescent power from VDDA and DVDD, enabled, taken from a transient | 3.943 | 3.943 | 3.943 | mW | at most 5 | tt |
| tia_pm | phase margin of the output I-to-V amplifier's loop, broken in AC, with its real load | 47.75 | 57.21 | 64.46 | deg | at least 45 | tt, ss_hot, ff_cold, ss_cold |
| startup | from EN rising, and from the end of a VDDA ramp with EN high, until bias current and OUT are within 1 % of full scale of their final values | 1.07 | 1.26 | 1.498 | us | at most 10 | tt, ss_hot, ff_cold, ss_cold |
| startup_mm | start-up under mismatch | 1.2 |  | 1.358 | us | at most 10 | 8 samples at tt |
| model_fc_20m | \|model fc - transistor fc\| / transistor fc, 20 MHz range, parameters from this corner's block runs | 0.00952 | 0.00952 | 0.3235 | % | at most 3 | tt, ss_hot, ff_cold, ss_cold |
| model_fc_5m | the same in the 5 MHz range | 0.08269 | 0.3839 | 0.7787 | % | at most 3 | tt, ss_hot, ff_cold, ss_cold |
| tia_pm_mm | the output amplifier's phase margin under mismatch; the same runs print T and the loss of integ1 and integ3 in each sample | 55.28 |  | 58.6 | deg | at least 45 | 8 samples at tt |
<!-- end of characteristics table -->

## Typical curves

![Trimmed response at tt in both ranges, every block as its schematic (make plots)](response.png)

![Cutoff error against TRIM code at tt, every block as its schematic (make plots)](trim_codes.png)

![Output noise density at tt, trimmed, every block as its schematic (make plots)](noise_spectrum.png)

![integ2 as drawn](integ2_layout.png)

## Application notes

### ADC load

OUT is the output of a class-AB transimpedance stage that holds 1 pF with 54.7 to 68.9 degrees of phase margin over the corners (tia_pm, stab bench at commit e9c593b, schematic with the extracted integ2) and 60.1 degrees or more over the 8 mismatch samples at tt. A larger sampling capacitor lowers that margin and is not characterised. OUT rests at VN, 0.78 to 0.89 V over the corners, and swings 0.5 V either way at full scale, so the ADC's input range must cover about 0.28 to 1.39 V. The rest level spreads with a sigma of 21 mV over the mismatch samples at tt.

OUT was also characterised into a sampling input (adc bench, hoyladder/adc_bench.py): a sg13_hv_nmos track switch (w=20u, l=0.45u, 4 fingers), a 1 pF cap_cmim and an equal reset switch, clocked from a source with 200 ps track edges through 50 Ohm. The input tracks for 0.45 of each period and is reset from 0.55 to 0.85 of the period, at 80 MS/s in the 20 MHz range and 20 MS/s in the 5 MHz range, either to VSSA or to OUT's rest level. The sampled value is the capacitor voltage at the end of the track phase. The table gives the SNDR of a coherently sampled half-scale tone into this input against the same run into the static 1 pF (loss), the worse of the two reset cases, and the shift of the sampled mean with the reset to VSSA.

ADC_TABLE

The loss is under 1 dB in the 5 MHz range at every corner. In the 20 MHz range the track phase is 5.6 ns, the output stage's recovery from the kick is not complete and its residue is not linear in the output level, and the loss reaches ADC_WORST. The figures are `make adc ADC_CORNER=CORNER` (ADC_SET=full) at commit e9c593b, schematic with the extracted integ2; the 5 MHz range at ADC_5M_RUNS comes from ADC_SET=5m at the same commit, where the full set stopped, and ss_cold's 20 MHz range ADC_SSCOLD_NOTE. A longer track phase, a slower rate or a capacitor reset near OUT's level lowers the kick; noise of the devices is absent in transient, so these are distortion figures at half scale.

### Start-up and the EN and DVDD order

The bias cell and the filter settle within 1.5 us of EN rising, or of the end of a VDDA ramp with EN high (startup, within 1 % of full scale). Without DVDD the level shifters hold ENH at 0, so VDDA may come first: the filter then draws 1.1 to 2.5 uA and OUT stays at VSSA. Raise DVDD, set RANGE and TRIM, then raise EN. A change of RANGE or TRIM needs no restart. The range switch's gate is filtered with a time constant of about 1.6 us (200 kOhm and 8 pF), which delays a change of RANGE; that delay was not simulated.

### Trim at test

The untrimmed cutoff at code 16 lies within about 20 % of the target over process (trim.untrimmed rows). At test, at 27 C and 3.3 V, measure the -3 dB cutoff fc16 at code 16 against the passband gain. Each code adds 2.25 % of the code-16 capacitance, so the code 16 + (fc16 / ftarget - 1) / 0.0225 brings the cutoff to the target (20 MHz or 5 MHz). Measure the cutoff at that code rounded and at its neighbour on the side of the fraction, and keep the one nearer the target. Where the two cutoffs do not straddle the target, step on by one code toward it until they do. The benches trim each die in exactly this way, and the cutoff then stays within 2.3 % over temperature and supply at the locked corners (fc rows) and within 3.5 % over the mismatch samples. The code range corrects at least 33 % either way in the 20 MHz range and 35 % in the 5 MHz range (span rows).

### What is not characterised

- The rail's and the bias cell's noise is in the transistor .noise figures, but the model's noise leaves it out (doc/notes/model.md).
- Only integ2 is drawn. Every other block is a schematic with estimated wire loads, and the bias cell's XMNB needs an isolated p-well when it is drawn.
- Noise is a .noise estimate, since ngspice's devices are silent in transient.
- Sampling capacitors above 1 pF, sampling inputs other than the one of the ADC load note, source resistances other than 1 kOhm and common-mode levels outside 1.2 to 1.6 V were not simulated.
- Distortion of a full-scale tone near the band edge is reported (down to -31.5 dBc at ff_cold in the 5 MHz range, README) and bound by no row; the THD row holds a half-scale 1 MHz tone.

## The model

hoyladder/model.py gives the filter's response and output noise from block runs at a corner and code (doc/notes/model.md), and hoyladder/tone.py runs the same ladder in the time domain with each block's static transfer from a DC sweep (doc/tone.md). The model rows above compare its cutoff with the transistors'.

Output noise and dynamic range, model beside the transistors' .noise, both trimmed as a die is (1 kHz to 60 MHz in the 20 MHz range, to 15 MHz in the 5 MHz range):

| corner | range | model noise (uV rms) | model dr (dB) | transistors' dr (dB) |
|---|---|---|---|---|
| tt | 20 MHz | 442.0 | 58.06 | 58.12 |
| tt | 5 MHz | 276.7 | 62.13 | 62.18 |
| ss_hot | 20 MHz | 498.5 | 57.02 | 57.06 |
| ss_hot | 5 MHz | 303.2 | 61.33 | 61.27 |
| ff_cold | 20 MHz | 384.1 | 59.28 | 59.35 |
| ff_cold | 5 MHz | 248.0 | 63.08 | 63.11 |
| ss_cold | 20 MHz | 386.0 | 59.24 | 59.31 |
| ss_cold | 5 MHz | 251.3 | 62.97 | 63.01 |

Both come from the run named at the head of the characteristics table: the model figures from its model bench (block runs of the schematic blocks with the extracted integ2), which leave out the rail's and the bias cell's noise on VINT, and the transistors' from its dr rows (schematic with the extracted integ2).

The long tone spectra of the model at tt give -46 to -51 dBc for full-scale tones at 1 MHz and at 0.93 of the ripple edge, with the noise floor of the model's own spectrum. The transistors give -36.8 and -35.3 dBc at the edge (README), so the model misses about 10 dB of the distortion there. doc/tone.md records the runs and what the model lacks (nonlinear capacitances, itov's large-signal behaviour and offsets between blocks).

![Model spectra of full-scale tones at 0.93 of the ripple edge, tt](tone_spectrum.png)

## Unmet and open items

Every binding row of the specification is met in the run named at the head of the characteristics table. The stretch rows, which gate nothing, are missed: the ripple is 1.255 dB at worst in the 20 MHz range (ss_hot) and 1.062 dB in the 5 MHz range (ff_cold) against 1.0 dB, and the supply rejection at 1 MHz is 38.4 dB (20 MHz range) and 35.8 dB (5 MHz range) at ss_hot against 40 dB. The model's long tone spectra show about 10 dB less distortion at the band edge than the transistors (doc/tone.md). signoff/pending lists what is not met or not built, and is empty at the commit of that run.
