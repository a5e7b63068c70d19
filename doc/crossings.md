# Crossings

The specification's ranges allow corners beside the four locked ones. `make crossings` runs three of them, defined in benches/crossings.toml. The slow and cold case is the locked corner ss_cold.

| corner | devices | resistors and capacitors | VDDA | temperature |
|---|---|---|---|---|
| ff_hot | fast | typical | 3.0 V | 85 C |
| ff_wcs | fast | slow (wcs) | 3.3 V | 27 C |
| ss_bcs_hot | slow | fast (bcs) | 3.0 V | 85 C |

At each crossing the target runs func, stab, startup and power once at that corner, ac and trim at that corner with 8 mismatch samples beside the nominal run (stab and startup also run their own 8 samples, the rows tia_pm_mm and startup_mm), and the block decks bias_op, lshift_tran, vtoi_dc, itov_ac and ladder_ac. The logs are in build/crossings/CORNER/.

## Run of 2026-12-23

`make crossings CROSSING_JOBS=2` at commit 1db11c2 with the Makefile that runs the three corners side by side, started at 19:33 UTC and finished before 20:08 UTC. The circuit is the revised filter with the extracted integ2 (the ac, trim, func, stab, startup and power benches take integ2 from build/gds/integ2.gds, the block decks take every cell as a schematic). Every row ran and every row with a limit was met. The stretch rows of 1.0 dB ripple, which gate nothing, were missed at all three.

| row | limit | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|
| func (dB) | -1 to 1 | -0.610 | -0.528 | -0.537 |
| ripple_20m (dB) | at most 1.5 | 1.111 | 1.221 | 1.014 |
| ripple_5m (dB) | at most 1.5 | 1.039 | 1.058 | 1.125 |
| ripple_20m_mm (dB), worst of 8 | at most 1.5 | 1.215 | 1.348 | 1.065 |
| ripple_5m_mm (dB), worst of 8 | at most 1.5 | 1.060 | 1.158 | 1.160 |
| atten_20m (dB) | at least 30 | 35.39 | 35.37 | 36.64 |
| atten_5m (dB) | at least 30 | 36.35 | 36.13 | 38.05 |
| fc_20m (%) | at most 5 | 1.11 | 1.17 | 0.33 |
| fc_5m (%) | at most 5 | 1.27 | 2.26 | 0.89 |
| fc_20m_mm (%), worst of 8 | at most 5 | 2.70 | 3.47 | 2.54 |
| fc_5m_mm (%), worst of 8 | at most 5 | 3.68 | 2.88 | 2.66 |
| span_20m (%) | at least 30 | 33.67 | 33.93 | 33.31 |
| span_5m (%) | at least 30 | 35.48 | 35.60 | 35.30 |
| untrimmed_20m (%), reported | none | -2.38 | -18.27 | 17.44 |
| untrimmed_5m (%), reported | none | -1.50 | -17.47 | 18.74 |
| tia_pm (deg) | at least 45 | 59.19 | 61.67 | 54.93 |
| tia_pm_mm (deg), worst of 8 | at least 45 | 52.95 | 58.98 | 52.80 |
| startup (us) | at most 10 | 1.20 | 1.40 | 1.14 |
| startup_mm (us), worst of 8 | at most 10 | 1.28 | 1.55 | 1.20 |
| power (mW) | at most 5 (the row is taken at tt) | 4.05 | 3.38 | 4.90 |

The power row of the specification is taken at tt, so the 4.90 mW of ss_bcs_hot (fast resistors raise the bias current, and 85 C raises it further) is printed and not judged; it is 0.10 mW under the 5 mW figure.

Printed beside the rows (schematic, from the same run):

| figure | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|
| T of integ1, nominal / range over 8 samples | 0.951 / 0.933 to 0.967 | 0.976 / 0.957 to 1.000 | 0.973 / 0.956 to 0.986 |
| T of integ3, nominal / range over 8 samples | 0.953 / 0.929 to 0.964 | 0.980 / 0.948 to 0.995 | 0.984 / 0.962 to 0.994 |
| OUT at rest (V), nominal / sigma over 8 samples | 0.777 / 0.020 | 0.752 / 0.021 | 0.916 / 0.020 |
| itov closed-loop bandwidth with 1 pF (MHz) | 174 | 178 | 195 |
| itov peaking with 1 pF (dB) | 1.54 | 0.58 | 1.91 |
| vtoi Gv (uS), vtoi_dc | 174.9 | 161.3 | 194.2 |
| bias output current (uA), bias_op | 11.94 | 8.39 | 15.01 |

The first run of the first circuit at these crossings (noted in the issue that opened this work) reached 1.67 dB of ripple under mismatch in the 20 MHz range at ff_wcs and 1.54 dB in the 5 MHz range at ff_hot. The revised circuit gives 1.35 and 1.06 dB there. No block stopped working and no row was missed, so no crossing was added as a row of signoff/hoyladder.toml.

The OUT rest level sits 0.14 V higher at ss_bcs_hot than at ff_wcs, which follows VN (the rail's replica of an integrator branch, slow devices hot). Its sigma over the samples is 20 to 21 mV at the three crossings, against 71 to 86 mV in the first circuit.
