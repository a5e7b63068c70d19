# I-to-V stage

itov holds the summing node S at VN and returns the ladder's output current through its feedback network (cells/itov_fb.spice), a 6.05 kOhm rppd with 47 fF across it, so OUT = VN - 6.05 kOhm x (current from integ3 into S) and full scale at OUT is VN plus or minus 0.5 V. The resistor has the width of vtoi's degeneration unit, so the passband gain tracks over process, and is 8.3 % longer than that unit to make up the ladder's 0.69 dB of systematic loss (doc/notes/gain.md). The figures below were taken with the 5.6 kOhm unit and 52 fF. benches/stab.sp instantiates the same itov_fb cell, so a change of the network reaches the stability bench.

The amplifier (cells/tia_amp.spice) has a PMOS input pair of 64 uA a side into a cascoded NMOS mirror with 2 um mirror devices, and a class-AB output stage. The first stage output drives the NMOS output device directly (GN) and the PMOS output device (GP) through a floating source, XMAN and XMAP in parallel, which carries 8 uA from XMIA to XMIB. Their gates sit on translinear stacks built from one output finger under a replica of each floating device, so both output devices (18 fingers each) idle near 100 uA at tt and either can deliver several mA. XCAB ties the two gates together at high frequency. Miller compensation (550 fF) returns to the source of the mirror's output cascode. The cascode gate, the PMOS reference and IB are decoupled with 300 fF each, because their noise otherwise reaches the output above 1 MHz. The tail current and the compensation are sized for the ADC's sampling kick (Sampling load, below): the pair kept its size when its current tripled, so that the slew rate into the compensation rose faster than the loop's bandwidth.

With ENH low, itov shunts IB and pulls OUT to VSSA, and every gate of the amplifier is driven to its off rail (ENH and ENB are both ports of tia_amp). Without that, GP at VDDA pushed GN up through XMAP and the input pair conducted.

| figure | tt | ss_hot | ff_cold | ss_cold | deck |
|---|---|---|---|---|---|
| tia_pm_deg, 1 pF | 62.3 | 68.9 | 54.9 | 54.7 | stab.sp |
| tia_pm_deg, wire only | 77.6 | 87.5 | 67.1 | 69.1 | stab.sp |
| loop crossover, 1 pF (MHz) | 141.5 | 118.2 | 169.7 | 166.7 | stab.sp |
| closed-loop bandwidth, 1 pF (MHz) | 170.0 | 142.8 | 204.3 | 204.1 | stab.sp |
| closed-loop peaking (dB) | 0.40 | 0.21 | 0.67 | 0.82 | stab.sp |
| transimpedance (kOhm) | 5.59 | 6.20 | 5.00 | 4.99 | itov_ac.sp |
| phase at 20 MHz (deg) | -13.1 | -16.2 | -10.3 | -11.0 | itov_ac.sp |
| quiescent VDDA current (uA) | 256 | 239 | 283 | 237 | itov_ac.sp |
| S offset from VN (mV) | -3.7 | -3.8 | -3.8 | -3.1 | itov_ac.sp |
| THD, 90 uA at 1 MHz, VN 0.75 V (dBc) | -81.7 | -79.6 | -83.4 | -81.9 | itov_tran.sp |
| THD, 90 uA at 17 MHz, VN 0.7 V (dBc) | -59.4 | -53.2 | -64.3 | -60.2 | itov_tran.sp |
| OUT with ENH low against 90 uA (mV) | 13 | 18 | 9 | 12 | itov_tran.sp |
| VDDA current with ENH low (uA) | 0.0020 | 0.0027 | 0.0018 | 0.0017 | itov_tran.sp |

The stab.sp rows come from `signoff sim signoff/hoyladder.toml stab --corner CORNER --samples 0 -j 1` at commit e9c593b (schematic, with the extracted integ2 in the filter that sets VINT and VN), the others from the block decks named at the same commit, schematic. Before the amplifier was resized for the ADC's kick (commit 1db11c2) the margin was 47.7 to 64.5 degrees, the crossover 102 to 156 MHz and the quiescent current 124 to 153 uA. The phase at 20 MHz and the bandwidth with 1 pF of the first circuit at ss_hot were -17.9 degrees and 153 MHz. The S offset is systematic: XMIA delivers 8.6 uA and XMIB sinks 7.9 uA at tt, and the difference unbalances the input pair. The 17 MHz distortion is generated in itov and is not filtered by the ladder. At ss_hot the amplifier adds 124 uV rms and the feedback network 87 uV rms to the output noise of the whole filter in the 20 MHz range (`signoff sim signoff/hoyladder.toml noise --corner ss_hot` at e9c593b, trimmed code, schematic with the extracted integ2), against 167 and 88 uV before the resizing. The input pair leads, then the mirror and the floating-source currents.

## Sampling load

The ADC behind the filter samples OUT. In each period it connects its capacitor to OUT through a track switch for less than half the period, holds it while converting, and resets it before the next sample. The capacitor comes back to OUT at the reset level, so OUT is kicked at the start of every track phase, and the sampled value is whatever OUT has reached when the switch opens. The adc bench (hoyladder/adc_bench.py, benches/adc.inc and benches/adc_clock.inc) loads OUT with such an input instead of the static 1 pF of benches/fixture.inc: a w=20u, l=0.45u, ng=4 sg13_hv_nmos track switch (100 to 320 Ohm over the output range at ss_hot), a 1 pF cap_cmim and an equal reset switch, driven from bench clock sources through 50 Ohm. The track phase is 0.45 of the period with 200 ps edges, and the reset runs from 0.55 to 0.85 of the period with 1 ns edges, at 80 MS/s in the 20 MHz range and 20 MS/s in the 5 MHz range. The capacitor is reset either to VSSA or to the output's rest level (from an operating point of the static fixture). A half-scale tone is sampled coherently, its bin coprime with the record length, and hoyladder/measure.py's sndr_db compares its SNDR with the same run on the static 1 pF, sampled at the same instants. The sampled value is the capacitor voltage as the track clock starts to fall.

| set (ADC_SET) | ranges | tones and record lengths | resets | where it runs |
|---|---|---|---|---|
| ci | 20 MHz | 16.84 MHz (bin 4 of 19) | VSSA | CI, every corner |
| 20m | 20 MHz | 2 MHz (bin 1 of 40) and 16.55 MHz (bin 6 of 29) | VSSA, rest level | design runs |
| 5m | 5 MHz | 1 MHz (bin 1 of 20) and 4.15 MHz (bin 11 of 53) | VSSA, rest level | design runs |
| full | 20 and 5 MHz | 1 MHz (bin 1 of 80 at 80 MS/s, of 20 at 20 MS/s) and 0.9 of the ripple edge (bin 11 of 53: 16.60 and 4.15 MHz) | VSSA, rest level | make adc |

The loss is the static run's SNDR less the sampled run's, and the mean shift is the sampled mean less the static one. A negative loss means that the kick's error partly cancels the filter's own distortion, which leads SNDR at half scale (the noise of the devices is absent in transient). Every figure below is schematic with the extracted integ2, from `ADC_SET=SET signoff sim signoff/hoyladder.toml adc --corner CORNER --samples 0 -j 1` (`make adc ADC_CORNER=CORNER` for the full set).

### What limits the settling

These figures were taken with the amplifier as it was before this work (20 uA a side, output stage of 12 fingers at 67 uA, 300 fF of compensation). The block deck benches/blocks/itov_kick.sp drives itov alone on integ3's copy, with VN through 3 kOhm and the rail's 1.35 pF, and kicks it with the bench's track switch and 1 pF reset to VSSA at 80 MS/s at three DC output levels (schematic).

| figure | tt | ss_hot | deck |
|---|---|---|---|
| loop crossover with 1 pF (MHz) | 127.9 | 102.0 | stab.sp |
| closed-loop bandwidth with 1 pF (MHz) | 194.7 | 170.5 | stab.sp |
| slew with 1 pF, falling and rising (V/us) | 140 and 239 | 134 and 213 | itov_kick.sp |
| output current past 100 mV of overdrive, sinking, OUT at 0.2 and 1.4 V (mA) | 3.7 and 7.9 | 2.7 and 5.7 | itov_kick.sp |
| output current past 100 mV of overdrive, sourcing, OUT at 0.2 and 1.4 V (mA) | 11.5 and 10.4 | 7.1 and 6.3 | itov_kick.sp |
| step at OUT as the track phase starts, OUT at 0.57, 0.83 and 1.08 V (mV) | -401, -588, -763 | -383, -593, -788 | itov_kick.sp |
| charge taken by the capacitor in one track phase, same levels (pC) | 0.49, 0.71, 0.95 | 0.50, 0.77, 1.05 | itov_kick.sp |
| error at the end of the track phase, same levels (mV) | -42, -79, -108 | -59, -105, -144 | itov_kick.sp |
| error at the end of the track phase, reset to the rest level, OUT at rest (mV) | 2.6 | -0.1 | itov_kick.sp |
| error at OUT 1, 2, 3, 4 and 5 ns into the track phase, OUT at rest (mV) | -134, 436, 341, -153, -109 | -278, 219, 430, 109, -126 | itov_kick.sp |

The kick pulls OUT almost to the reset level, because OUT's own capacitance is a few tens of fF against the ADC's 1 pF. The loop then has to put back up to 1 pC within the 5.6 ns track phase. The output devices can give several mA, so they are not the limit. What limits is the first stage: the kick reaches S through the feedback network (S dropped 0.25 V at tt with VN at rest), the input pair switches fully, and OUT is pulled up at the Miller slew rate (the 43 uA tail into 300 fF) and overshoots by about 0.3 V, after which GP returns over about 10 ns on the 8.6 uA of XMIA. The error at the end of the track phase is therefore a few percent of the kick, curved against the output level, and in the whole filter that curvature costs up to 15 dB of SNDR:

| case (20 MHz range, half scale) | tt | ss_hot |
|---|---|---|
| SNDR with the static 1 pF, 1 MHz and 16.60 MHz (dB) | 51.15, 42.22 | 51.56, 45.13 |
| loss, 1 MHz, reset to VSSA (dB) | 5.88 | 1.69 |
| loss, 1 MHz, reset to the rest level (dB) | 6.96 | 11.76 |
| loss, 16.60 MHz, reset to VSSA (dB) | 11.73 | 14.81 |
| loss, 16.60 MHz, reset to the rest level (dB) | 8.11 | 9.94 |
| mean shift, reset to VSSA, 1 MHz and 16.60 MHz (mV) | -50.8, -55.6 | -76.5, -80.0 |
| mean shift, reset to the rest level (mV) | 2.4, 4.2 | 3.2, 2.7 |

In the 5 MHz range the track phase is four times as long and the loss lies between -0.41 and 0.14 dB at ss_hot for both tones and resets (-0.01 dB at tt, 1 MHz reset to VSSA). These are the full set on the circuit of commit e5f5033 (then chosen by ADC_FULL=1), the ss_hot run with the bench as of e5dd822 and the tt run with that of c1b1a5a; the 5 MHz range at tt stopped in the bench's numerical trouble described under Design failures.

### Attempts

The aim is under 1 dB of loss at both tones, in both ranges, for both reset cases and at every corner, with tia_pm kept (45 degrees) and about 0.45 mW more at most. Each attempt is a change of cells/tia_amp.spice alone, so integ2 and its layout are untouched.

Attempt 1 took the measurement above at its word: the kick is put back at the Miller slew rate. The tail was doubled to 86 uA (40 fingers) with the input pair kept at its size, so that the slew rate doubled while gm rose by less, the mirror was doubled with it, the output stage went to 24 fingers (134 uA at rest) to keep its pole ahead of the faster loop, and the compensation to 390 fF. itov drew about 110 uA more. The full set at tt (circuit of e5f5033 with this cell) gave, in the 20 MHz range, 4.45 dB of loss at 1 MHz reset to VSSA and -0.27 dB reset to the rest level, 2.32 and 0.67 dB at 16.60 MHz, and -0.14 to 0.01 dB in the 5 MHz range. The reset to VSSA, which always takes the full output level, still slewed. With the 20m set (bench of commit 3c88d33) it lost, at 2 MHz reset to VSSA and to the rest level and then at 16.55 MHz, 3.83, 1.22, 4.83 and 5.36 dB at ss_hot, -4.59, 2.22, -0.09 and -0.25 dB at ff_cold, and 1.88, 0.26, 2.42 and -2.01 dB at ss_cold.

Attempt 2 tripled the tail to 129 uA (60 fingers), again with the pair at its size, tripled the mirror, and took the output stage to 18 fingers (100 uA at rest) with 470 fF of compensation, about 119 uA more in all. Three times the tail with twice the output stage, screened beside it, was somewhat better at ss_hot (3.07 and 5.08 dB reset to the rest level, 1.47 dB at 16.55 MHz reset to VSSA) but took about 150 uA more, over the power share. With the 20m set (loss in dB, reset to VSSA and to the rest level):

| corner | 2 MHz | 16.55 MHz |
|---|---|---|
| tt | -0.61, 0.23 | -0.61, 0.34 |
| ss_hot | -3.03, 4.29 | 2.10, 5.91 |
| ff_cold | -4.49, 0.32 | -0.31, -1.12 |
| ss_cold | -4.93, -0.94 | -0.63, -2.76 |

It met the aim at three corners, missed it at ss_hot, and could not be kept: stab.sp gave 42.8 degrees of phase margin at ss_cold.

Attempt 3 is attempt 2 with 550 fF of compensation, which brings ss_cold to 54.7 degrees (stab.sp) and costs slew rate. It is the circuit of commit e9c593b. itov draws 256 uA at tt, 119 uA more than before, and the filter 4.34 mW (power bench). The full set (20 MHz range, then the 5 MHz range from the 5m set where the full set stopped):

| corner | 1 MHz, VSSA | 1 MHz, rest level | edge, VSSA | edge, rest level | mean shift, VSSA (mV) | 5 MHz range, 1 MHz (VSSA, rest) | 5 MHz range, edge (VSSA, rest) |
|---|---|---|---|---|---|---|---|
| tt | -4.56 | 1.56 | -0.47 | 0.23 | -8.6, -9.2 | -0.05, 0.01 | 0.02, 0.06 |
| ss_hot | -3.70 | 3.48 | 3.17 | 5.85 | 0.7, 0.5 | 0.10, 0.15 | 0.39, 0.45 |
| ff_cold | -2.31 | 1.75 | -0.25 | -0.23 | 0.6, 0.3 | -0.02, -0.01 | -0.02, not finished |
| ss_cold | 1.34 | 1.30 | 1.11 | not finished | -4.8, -5.1 | not run | not run |

Losses in dB, the 20 MHz range from the full set (1 MHz at bin 1 of 80, edge at 16.60 MHz) and the 5 MHz range from the full set at ss_hot and the 5m set at tt and ff_cold. The full set stopped in its 5 MHz part at tt, ff_cold and ss_cold (timestep too small at a track edge with 1 ns steps, and signoff's 30 minutes at ss_cold), which led to the bench's 0.5 ns steps and 90 minutes.

The aim is met at every corner in the 5 MHz range and at ff_cold and ss_cold reset to VSSA, and missed elsewhere in the 20 MHz range: at 1 MHz reset to the rest level at every corner (1.30 to 3.48 dB), at ss_cold reset to VSSA (1.34 and 1.11 dB), and worst at ss_hot (3.17 dB at 16.60 MHz reset to VSSA, 5.85 dB reset to the rest level). The mean shift reset to VSSA fell from 51 to 80 mV to under 10 mV. The kick at OUT is hardly smaller (a 505 mV step at tt with OUT at rest), but the error at the end of the track phase with OUT at rest fell from -79 to -11 mV at tt and from -105 to -0.8 mV at ss_hot (itov_kick.sp), and the rising slew rate with 1 pF rose to 287 to 369 V/us. What is left is a loop that still overshoots after the kick (OUT 0.30 V above its level at tt, 0.68 V at ss_cold with OUT at VN plus half scale) and settles in the last nanoseconds of the track phase, so its residue depends on the corner. The three attempts are spent, so no row bounds the loss. `signoff run` leaves out a bench that no row reads (it notes the bench as not run, as no row uses it), so the project's own stretch row adc_loss_stretch of signoff/hoyladder.toml (at most 1 dB, gating nothing) reads the CI set's loss at every corner, and CI prints it. The aim stands in signoff/pending (adc_sndr_loss) with its best figures.

### The final circuit

The circuit after the ripple and linearity work (attempt 3 of doc/notes/ripple.md and of doc/notes/linearity.md: integ3's node B scaled 1.5 times, so S carries a 15-finger output copy, and the bank zeros that follow the delays) was run with the full set at every corner, `make adc ADC_CORNER=CORNER ADC_SET=full` at commit 2c86cd2 (its cells and adc bench are those of later commits up to the README's run), schematic with the extracted integ2. Each corner took 30 to 32 CPU minutes (`python3 -m hoyladder.cputime build/adc/CORNER/spec`).

| corner | static SNDR, 1 MHz and edge, 20 MHz (dB) | loss, 1 MHz, VSSA and rest level | loss, edge, VSSA and rest level | mean shift, VSSA, 1 MHz and edge (mV) | 5 MHz range, 1 MHz, VSSA and rest level | 5 MHz range, edge, VSSA and rest level |
|---|---|---|---|---|---|---|
| tt | 51.3, 62.5 | -5.80, 1.45 | 6.51, 12.87 | -10.0, -10.5 | -0.04, 0.01 | 0.01, 0.05 |
| ss_hot | 51.3, 51.2 | -2.11, 3.87 | 8.49, 8.59 | 1.3, 1.1 | 0.13, 0.17 | 0.85, 0.66 |
| ff_cold | 49.4, 47.5 | -2.51, 2.01 | 2.88, -5.45 | -0.4, -0.7 | -0.02, -0.01 | -0.13, -0.06 |
| ss_cold | 49.4, 47.4 | 1.30, 1.36 | 0.49, -8.22 | -6.9, -7.3 | -0.10, -0.05 | -0.39, -0.26 |

Losses in dB; the edge tone is 16.60 MHz in the 20 MHz range and 4.15 MHz in the 5 MHz range. The 5 MHz range meets the aim at every corner (0.85 dB at worst, ss_hot edge reset to VSSA). The 20 MHz range misses it at every corner, by up to 12.87 dB at tt (edge, reset to the rest level).

The losses grew against attempt 3 mostly because the static reference got cleaner, not because the kick got worse. The ladder's own distortion of the edge tone fell with node B3's scaling, and the static SNDR of the edge tone at tt, 42.2 dB on the circuit before this work (table above), is now 62.5 dB, while the sampled SNDR at the edge tone is 55.9 and 49.6 dB at tt (reset to VSSA and to the rest level), 42.7 and 42.6 dB at ss_hot, 44.6 and 53.0 dB at ff_cold and 46.9 and 55.6 dB at ss_cold. At tt with the rest-level reset the residue beyond gain and offset is 0.55 mV rms, so a loss under 1 dB against a 62 dB static run needs that residue under about 0.2 mV rms, a settling error of about 0.03 % of the kick within the 5.6 ns track phase. The larger output copy on S also takes some of the loop's margin (tia_pm 53.2 degrees at ss_cold against 55.1 before the merge, both with stab.sp on its own supplies). The three attempts are spent, and the aim stands in signoff/pending (adc_sndr_loss) with these figures.

The CI set (ADC_SET=ci) took 138, 120, 142 and 262 CPU seconds at tt, ss_hot, ff_cold and ss_cold (user time of `signoff sim` with its ngspice runs, the trim search included), 663 s in all, and gave a loss of -0.50, 3.35, -0.23 and 1.14 dB. The 29-sample record used at first took 135, 118, 175 and 358 s (786 s). The full set took 868, 1080 and 1401 s at tt, ss_hot and ff_cold, and did not finish within signoff's 30 minutes at ss_cold, so the bench now has 90.

## Design failures

The first amplifier was a two-stage Miller design with a class-A output of 150 uA. With 1 pF on OUT its loop had 41 degrees of phase margin at 76 MHz, and the closed loop reached only 129 MHz with 3.4 dB of peaking. The output pole sat near 155 MHz, and the feedback network adds its own lag because Rf and the summing-node capacitance form a pole near 100 MHz. Returning the compensation capacitor to the mirror cascode's source moved the output pole above crossover. That class-A stage spent 140 uA that bought no noise, and it is replaced by the class-AB stage above.

With the class-AB stage and 200 fF of compensation, tia_pm_deg was 42.1 at tt (stab.sp). 300 fF gives 55 to 58 degrees before the decoupling capacitors and 56.5 to 66.6 after them.

Before the bias nodes were decoupled, the amplifier added 236 uV rms to the whole filter's output noise at ss_hot (20 MHz range), of which 139 uV came from the device feeding the cascode gate stack and 81 uV from the stack's triode device. The decoupling brought it to 171 uV (noise table, schematic).

With ENH low the amplifier first drew 5.2 uA at ff_cold (IB-off operating point, schematic), through GP, XMAP and the input pair as described above. With every gate driven off it draws under 1 nA. With 90 uA still flowing into S, the 4 um pull-down let OUT rise to 45 mV at ss_hot, so it was widened to 10 um (itov_tran.sp).

The first stability bench biased its copy of integ3's output copy from a diode of the old copy unit, and its loops shared VN and VINT with the closed-loop run, whose 1 A AC probe current moved both. It reported 56.5 to 66.6 degrees. The bench now takes VN and VINT from the filter through stiff copies (EVN, EVINT) and biases each loop's copy from a diode of the same copy, whose finger count (copy_fingers) a unit test holds equal to integ3's Xout. With that bench the margin is 47.7 degrees at ss_cold, 2.7 degrees over the specification's 45, and 52.8 to 63.2 degrees over the mismatch samples at tt and at the crossings (doc/crossings.md).

Screens against the ADC's kick that did not work, at tt unless named. The block screen drives itov alone on an ideal copy of integ3's output with a half-scale edge tone (16.55 MHz, 29 samples) through the adc bench's sampler, schematic. With the amplifier as it was, it gave 30.6 dB of sampled SNDR reset to VSSA and 32.2 dB reset to the rest level, against 53.2 dB static. It agreed with the whole filter at tt and missed it at ss_hot (about 9 dB of loss predicted at 1 MHz reset to VSSA, 1.7 dB found), so every choice below the screens was made on whole-filter runs.

- 300 fF from S to VSSA, to divide the kick that reaches S through the feedback capacitor: 22.3 dB reset to VSSA, because the loop slowed with the feedback factor.
- 2 pF from OUT to VSSA inside itov as a charge reservoir: 24.0 dB reset to VSSA and 43.3 dB static. With the old amplifier the block phase margin falls from 52 to 40, 31 and 21 degrees at 2, 3 and 5 pF in all.
- A 500 Ohm rppd between the amplifier and OUT with 8 pF at OUT, the feedback split between OUT (DC) and the amplifier's output (above the RC pole): 25 degrees of phase margin and 7.8 dB of closed-loop peaking, because the lagging path through OUT still carried most of the feedback near crossover. Moving the crossover to the amplifier's side puts 0.1 to 0.3 dB of droop at the ripple edge that moves with the load.
- An rppd and cap_cmim in series from OUT to VSSA (100 to 200 Ohm, 2 to 4 pF) on the doubled amplifier: 23 to 34 degrees of phase margin.
- cap_cmim from OUT to GP and GN, so that a drop at OUT turns the output devices on directly: the crossover fell to 36 to 72 MHz and the static SNDR at the edge tone to 27 to 43 dB.
- Three times the floating class-AB current (XMIA, XMIB, XMAN and XMAP) so that GP returns sooner: 24.1 dB reset to VSSA, worse than before.
- A 5 or 10 pF charge bucket at OUT with three times the output stage: the crossover fell to 44 to 57 MHz and the static SNDR at the edge tone to 34 to 46 dB, as the loop no longer holds itov's own distortion there.
- 1 and 2 pF inside itov with three times the output stage, whole filter (2 MHz, 40 samples, reset to VSSA): 18.9 and 17.5 dB lost, as OUT overshot by 0.4 V after each kick and rang.
- A PMOS from VDDA to OUT biased just off, its gate capacitively coupled to OUT so that it sources the kick: it conducted with the signal (static SNDR 46.6 dB at the edge tone) and gained nothing reset to VSSA.

The adc bench itself stopped three ways before it ran at every corner. With the capacitor floating between two open switches the transient's operating point failed (gmin and source stepping) once the reset level was not 0 V, so the reset is held on until a period before the first track phase. ngspice stopped with timestep too small at clock edges of the 5 MHz range, once at a 200 ps reset edge and then at track edges, and went through each of those runs with 1 ns reset edges, a 1 GOhm leak on the capacitor and finally steps of at most 0.5 ns; 1 ns steps still failed at two corners. The full set at ss_cold needs more than signoff's 30 minutes.

stab.sp's loop copies share VDDA behind the 1 Ohm source, and the probes' 1 A of AC current moves it, so the copies load one another. With each copy on its own ideal supply, the circuit before the resizing read 54.9 degrees at tt and 50.3 at ss_cold, against 57.2 and 47.7 as the bench stands, and its crossover 96 and 112 MHz against 128 and 150 MHz (schematic, block runs of a copy of the deck). The bench now gives each broken loop and the closed loop a supply of its own behind 1 Ohm, and with the final amplifier it reads 58.7, 60.6, 56.3 and 55.1 degrees at tt, ss_hot, ff_cold and ss_cold (`signoff sim signoff/hoyladder.toml stab --corner CORNER --samples 0 -j 1`, the circuit with the VINT balance devices and the cascoded rail, schematic with the extracted integ2). The rows above that name stab.sp are from the bench as it was.
