# Passband gain

The passband gain is the product of three DC transfers: vtoi's transconductance Gv, the ladder's current gain from A1 to S, and itov's transimpedance Z. With ideal blocks Gv is 2 / 11.2 kOhm = 178.6 uS, the ladder passes Is to S with a gain of exactly one (its own DC gain of one half, doubled by integ3's output copy), and Z is the 5.6 kOhm feedback resistor, so 90 uA peak at S gives 0.5 V peak at OUT for 0.5 V peak at the input.

The circuit of commit 628048c read -0.67 dB in func at tt and -0.62 to -0.71 dB over the locked corners (`.ci/run` at d6852a9, whose cells are the same). The error is systematic, and the model's block runs show where it sits.

## Where the 0.67 dB comes from

`signoff sim signoff/hoyladder.toml model --corner tt --samples 0 -j 1 --out build/sim/model_tt` (commit 628048c, block runs with every block as its schematic and the extracted integ2 in the whole-filter run) fitted these DC values in the 20 MHz range at code 12:

| block | fitted | ideal | gain error |
|---|---|---|---|
| vtoi, Gv | 177.08 uS | 178.57 uS | -0.073 dB |
| itov, Z | 5590 Ohm | 5600 Ohm | -0.015 dB |
| ladder, S over Is | 0.9444 | 1 | -0.497 dB |
| model in all, at 10 kHz | | | -0.587 dB |
| transistors at 10 kHz, same run | | | -0.599 dB |

The ladder's DC transfer depends on the node-A current gain P = gm_ab / G_A of each integrator (the inverter XM3 and XM4 against everything that loads the A pair), on the conductance G_D (1 - T) that each integrator leaves at node B, and on the copies' transconductances. The fit gives P of 0.984, 0.978 and 0.978 for integ1, integ2 and integ3, T of 0.954, 0.995 and 0.849, and per-finger copy transconductances of 62.7 uS in integ1 and integ2, 62.5 uS for integ3's own copy and its copy into B2, and 63.1 uS for its output copy into S. Setting one group at a time to its ideal value in the model's DC solution (scratch script on the printed values) splits the ladder's -0.50 dB as follows:

| cause | share of the ladder's error |
|---|---|
| node-A current gain P below one, integ1 / integ2 / integ3 | -0.150 / -0.104 / -0.105 dB |
| integ3's own copy at 14 fingers for 13.5 (the load termination 3.7 % strong) | -0.158 dB |
| node-B loss G_D (1 - T), integ1 / integ2 / integ3 | -0.034 / -0.002 / -0.055 dB |
| copies' per-finger spread (the output copy into S at VN 1 % strong against the copy into B2) | +0.085 dB |

The largest part, 0.36 dB, is the node-A mirrors of the core cell (cells/integ.spice), which integ2 shares as drawn. The copies carry 0.16 dB through integ3's rounded own copy, less 0.09 dB from the output copy's strength. vtoi and itov together add 0.09 dB. func reads 0.07 dB below the model's DC figure because its 1 MHz tone at code 16 (untrimmed cutoff 18.1 MHz at tt) already lies about 0.04 dB down the Chebyshev response, and its peak-to-peak reading is the worse of two common-mode levels.

## The correction

No ladder copy can take the error out. integ3's own copy would need 13.5 fingers, and 13 would make the load termination 3.7 % weak and move the ripple as much as 14 does. The node-A mirrors are in the shared core and in the drawn integ2. integ3's output copy at 16 fingers gives +0.56 dB, but it also loads node B3, needs a larger XMBAL and adds capacitance at S, where the itov loop has the least margin. itov's feedback resistor lies outside the ladder's loops, so it moves the gain alone and by any amount, while the ripple, cutoff, span and attenuation stay where they are.

cells/itov_fb.spice now has an rppd of w=1u and l=23.3u (6.05 kOhm) in place of 21.5u, and its cap_cmim is 5.57 by 5.57 um (47 fF), which keeps the network's time constant at that of 5.6 kOhm and 52 fF. The width is still that of vtoi's degeneration units, so the gain keeps tracking the sheet resistance, and only its end resistance, about 0.6 % of the total, does not scale with the length. benches/blocks/itov_ac.sp gives a transimpedance of 6.052 kOhm against 5.590 at tt and 5.406 against 4.994 at ss_cold, ratios of 1.0827 and 1.0825 (+0.69 dB), with the closed-loop bandwidth into 1 pF at 160 MHz against 162 (tt) and 190 against 193 (ss_cold), and peaking of 1.00 against 0.92 dB and 1.63 against 1.55 dB (schematic).

## Results

Attempt 1, the circuit of commit 34607a0, whole filter with the extracted integ2 and every other block as its schematic. Each figure is `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1 --out build/sim/BENCH_CORNER`, with CONFIG signoff/hoyladder.toml at the locked corners and benches/crossings.toml at the crossings (the model run is in build/sim/model_tt_rf).

| corner | func before (dB) | func after (dB) |
|---|---|---|
| tt | -0.67 | +0.034 |
| ss_hot | -0.713 | -0.021 |
| ff_cold | | +0.061 |
| ss_cold | | +0.085 |
| ff_hot | -0.78 | -0.088 |
| ff_wcs | | -0.012 |
| ss_bcs_hot | | -0.020 |

The before figures are those of the `.ci/run` at d6852a9 at tt and ss_hot and the figure that opened this work at ff_hot; the locked corners read -0.62 to -0.71 dB there. func now lies within 0.09 dB of 0 dB at the seven corners.

| row or figure | corner | after | before (`.ci/run` at d6852a9) |
|---|---|---|---|
| ripple_20m / ripple_5m (dB) | tt | 1.035 / 1.012 | 1.032 / 1.012 |
| ripple_20m / ripple_5m (dB) | ss_hot | 1.025 / 1.017 | 1.024 / 1.018 |
| atten_20m / atten_5m (dB) | tt | 35.84 / 36.34 | 35.89 / 36.34 |
| atten_20m / atten_5m (dB) | ss_hot | 35.77 / 36.98 | |
| fc_20m / fc_5m (%) | tt | 1.483 / 0.476 | 1.508 / 0.474 |
| fc_20m / fc_5m (%) | ss_hot | 0.707 / 2.440 | fc_5m 2.442 |
| span_20m / span_5m (%) | tt | 32.94 / 34.64 | 32.93 / 34.64 |
| span_20m / span_5m (%) | ss_hot | 33.23 / 34.79 | |
| tia_pm (deg) | ss_cold | 52.51 | 53.20 |
| dr_20m / dr_5m (dB) | ss_hot | 56.58 / 60.86 | 57.22 / 61.48 |
| thd (dBc) | tt | -51.31 | -51.31 |
| model_fc_20m / model_fc_5m (%) | tt | 0.039 / 0.594 | 0.038 / 0.595 |
| startup (us) | tt | 2.49 | 2.48 |
| passband gain at 10 kHz, transistors / model (dB) | tt | +0.091 / +0.104 | -0.599 / -0.587 |

The dynamic range falls by 0.62 dB, because the rows hold full scale at 0.5 V peak at OUT while the ladder's noise at OUT rises with the gain. Before the change a full-scale input gave 0.46 V peak at OUT, so the earlier figure credited the filter with 0.67 dB of signal it did not deliver. At ss_hot in the 20 MHz range the output noise is 524.1 uV rms, with 127.7 uV from the amplifier and 91.1 uV from the feedback network. The full-scale tones of the noise bench come out within 0.5 dB of their small-signal gain, and their THD is -42.9 and -45.5 dBc at 1 MHz and 17 MHz in the 20 MHz range and -40.0 and -46.5 dBc in the 5 MHz range, as before. The model tracks the new Z (6052 Ohm fitted at tt).

## Planted fault

tests/faults/integ_feedback_drain.patch (XM8 of the core with its drain on B) no longer fails func_tt. In a scratch copy of the worktree with the patch applied, func at tt reads -0.868 dB with the new resistor and -1.558 dB with the old one, and the ac bench at tt reads 1.174 dB of 20 MHz ripple and -0.82 dB of passband gain. The slip moves the gain by about 0.9 dB, so with the gain centred it stays inside the limit of -1 to 1 dB. The gain was not offset to keep the catch.
