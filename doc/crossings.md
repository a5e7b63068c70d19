# Crossings

The specification's ranges allow corners beside the four locked ones. `make crossings` runs three of them, defined in benches/crossings.toml, outside CI. The slow and cold case is the locked corner ss_cold.

| corner | devices | resistors and capacitors | VDDA | temperature |
|---|---|---|---|---|
| ff_hot | fast | typical | 3.0 V | 85 C |
| ff_wcs | fast | slow (wcs) | 3.3 V | 27 C |
| ss_bcs_hot | slow | fast (bcs) | 3.0 V | 85 C |

## Benches

At each crossing the target runs every bench that a row of signoff/hoyladder.toml reads, at that corner, and then five block decks. The whole-filter benches simulate the extracted integ2 (from build/gds/integ2.gds) with every other block as its schematic, and the block decks take every cell as its schematic.

| bench | runs at each crossing | rows |
|---|---|---|
| func | 1 | func_tt, func |
| power | 1 | power |
| stab | 1 and the row's 8 samples | tia_pm, tia_pm_mm |
| startup | 1 and the row's 8 samples | startup, startup_mm |
| psrr | 1 and the row's 8 samples | psrr_20m, psrr_5m, psrr_20m_mm, the stretch rows |
| thd | 1 and the row's 5 samples | thd, thd_mm |
| noise | 1 | dr_20m, dr_5m |
| model | 1 | model_fc_20m, model_fc_5m |
| adc | 1, the CI set (the 20 MHz edge tone reset to VSSA) | adc_loss_stretch |
| ac | 1 and 8 samples (--samples 8) | ripple and atten rows |
| trim | 1 and 8 samples (--samples 8) | fc, span and untrimmed rows |
| block decks | 1 each of bias_op, lshift_tran, vtoi_dc, itov_ac, ladder_ac | none |

stab, startup, psrr and thd run the samples that their rows give, at the crossing in place of tt. ac and trim are given 8 samples.

The three corners run side by side, each in its own folder build/crossings/CORNER, and each signoff sim there uses CROSSING_JOBS cores (default 2). `make crossings CROSSING_JOBS=1` keeps the run to three ngspice runs at a time. Each bench leaves BENCH.log and its run folders in BENCH/, each block deck leaves DECK.log, and /usr/bin/time appends the wall, user and system seconds of each one to cpu.txt.

The target fails when any of these happens:

- a bench's signoff sim exits non-zero for a reason other than a missed row (the end of its log is printed),
- a block deck fails or prints no figure,
- the closing table finds a row without its figure, or without one of its samples, at a crossing,
- a row that holds at every corner is missed at a crossing.

signoff sim judges every row at the corner it is given, so its exit also covers func_tt and power, which the specification binds at tt alone. The closing table (`python3 -m hoyladder.tables --crossings FOLDER ...`) prints those two as reported and judges the others. Stretch rows are printed and gate nothing. At the end the target prints the CPU minutes of each bench summed over the three crossings.

The crossings column of doc/datasheet.md and the table below are written from the same folders:

```
python3 -m hoyladder.tables --run "the whole run" \
  --crossings build/crossings/*/{func,power,stab,startup,psrr,thd,noise,model,adc,ac,trim} \
  --crossings-run "the crossings run"
```

## Rows at the crossings

Each figure is the row's at that corner, or the worst of its samples with the sample in parentheses.

<!-- crossings table, written by python3 -m hoyladder.tables from signoff's spec/values.csv -->
From `make crossings CROSSING_JOBS=2` of 2026-12-24, 14:46 to 15:17 UTC, at commit 89a4a9a, on the circuit of the `.ci/run` at 7ae1c71 that the README names (schematic with the extracted integ2).

| row | limit | unit | ff_hot | ff_wcs | ss_bcs_hot | status |
|---|---|---|---|---|---|---|
| func_tt | -1 to 1 | dB | -0.08795 | -0.01152 | -0.0197 | reported, bound at tt |
| func | -1 to 1 | dB | -0.08795 | -0.01152 | -0.0197 | met |
| ripple_20m | at most 1.5 | dB | 1.047 | 1.147 | 1.199 | met |
| ripple_5m | at most 1.5 | dB | 1.018 | 1.012 | 1.088 | met |
| ripple_20m_mm | at most 1.5 | dB | 1.124 (sample 1) | 1.277 (sample 7) | 1.275 (sample 1) | met |
| ripple_5m_mm | at most 1.5 | dB | 1.058 (sample 1) | 1.142 (sample 7) | 1.115 (sample 1) | met |
| ripple_20m_stretch | at most 1 | dB | 1.047 | 1.147 | 1.199 | stretch missed at ff_hot, ff_wcs, ss_bcs_hot |
| ripple_5m_stretch | at most 1 | dB | 1.018 | 1.012 | 1.088 | stretch missed at ff_hot, ff_wcs, ss_bcs_hot |
| fc_20m | at most 5 | % | 1.114 | 1.375 | 1.268 | met |
| fc_5m | at most 5 | % | 0.6224 | 2.449 | 0.8963 | met |
| fc_20m_mm | at most 5 | % | 2.789 (sample 5) | 3.672 (sample 5) | 2.95 (sample 2) | met |
| fc_5m_mm | at most 5 | % | 2.73 (sample 5) | 3.488 (sample 5) | 2.53 (sample 5) | met |
| span_20m | at least 30 | % | 32.89 | 33.15 | 32.61 | met |
| span_5m | at least 30 | % | 34.62 | 34.74 | 34.34 | met |
| untrimmed_20m | none | % | -9.793 | -23.81 | 7.9 | reported |
| untrimmed_5m | none | % | -6.741 | -21.87 | 12.94 | reported |
| atten_20m | at least 30 | dB | 35.47 | 35.8 | 35.61 | met |
| atten_5m | at least 30 | dB | 36.27 | 37 | 37.07 | met |
| psrr_20m | at least 30 | dB | 55.91 | 53.1 | 49.67 | met |
| psrr_5m | at least 30 | dB | 43.63 | 48.42 | 39.1 | met |
| psrr_20m_mm | at least 30 | dB | 49.88 (sample 1) | 47.92 (sample 1) | 46.76 (sample 1) | met |
| psrr_20m_stretch | at least 40 | dB | 55.91 | 53.1 | 49.67 | stretch met |
| psrr_5m_stretch | at least 40 | dB | 43.63 | 48.42 | 39.1 | stretch missed at ss_bcs_hot |
| thd | at most -40 | dBc | -51.58 | -50.36 | -53.1 | met |
| thd_mm | at most -40 | dBc | -46.01 (sample 5) | -44.84 (sample 5) | -48.01 (sample 5) | met |
| dr_20m | at least 54 | dB | 57.03 | 57.3 | 57.28 | met |
| dr_5m | at least 54 | dB | 61.33 | 61.62 | 61.13 | met |
| power | at most 5 | mW | 4.928 | 4.099 | 6.001 | reported, bound at tt |
| tia_pm | at least 45 | deg | 53.44 | 57.81 | 53.72 | met |
| startup | at most 10 | us | 2.484 | 3.458 | 2.062 | met |
| startup_mm | at most 10 | us | 2.578 (sample 5) | 3.631 (sample 5) | 2.137 (sample 5) | met |
| model_fc_20m | at most 3 | % | 0.06394 | 0.1392 | 0.09341 | met |
| model_fc_5m | at most 3 | % | 0.6905 | 0.4051 | 0.4607 | met |
| tia_pm_mm | at least 45 | deg | 52.48 (sample 8) | 57.04 (sample 8) | 52.78 (sample 8) | met |
| adc_loss_stretch | at most 1 | dB | 11.31 | 10.45 | 3.724 | stretch missed at ff_hot, ff_wcs, ss_bcs_hot |
<!-- end of crossings table -->

## Figures printed beside the rows

The same run printed these figures beside the rows. The source names the bench's log, or the block deck, and its line.

| figure | source | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|
| THD of a full-scale tone at 0.93 of the ripple edge, 20 MHz range (dBc) | noise, full scale at 16.98 MHz | -52.6 | -46.2 | -48.8 |
| the same in the 5 MHz range (dBc) | noise, full scale at 4.25 MHz | -47.8 | -45.2 | -45.8 |
| THD of a full-scale 1 MHz tone, 20 MHz range (dBc) | noise, full scale at 1.00 MHz | -42.2 | -41.9 | -44.6 |
| THD of a full-scale 1 MHz tone, 5 MHz range (dBc) | noise, full scale at 1.00 MHz | -41.5 | -39.7 | -43.6 |
| integ1 A side, peak over quiescent current at the 20 MHz edge tone | noise, integ1 A side | 2.30 (105 of 45.5 uA) | 2.66 (93.5 of 35.2 uA) | 2.27 (117 of 51.3 uA) |
| integ3 A side, peak over quiescent current at the 20 MHz edge tone | noise, integ3 A side | 2.35 (171 of 72.6 uA) | 2.83 (159 of 56.0 uA) | 2.29 (188 of 81.8 uA) |
| psrr_5m over the 8 psrr samples (dB), bound by no row | psrr, mismatch | 41.9 to 45.8 | 46.0 to 52.4 | 37.5 to 41.1 |
| VDDA current at rest (mA), nominal / range over 8 samples | startup, ivdd1 | 1.64 / 1.55 to 1.74 | 1.24 / 1.16 to 1.33 | 2.00 / 1.90 to 2.11 |
| OUT at rest (V), nominal / sigma over 8 samples | startup, out_q_v | 0.778 / 0.021 | 0.753 / 0.023 | 0.918 / 0.020 |
| T of integ1, nominal / range over 8 samples | stab, t_integ1 | 0.952 / 0.916 to 0.975 | 0.977 / 0.930 to 1.009 | 0.974 / 0.943 to 0.995 |
| T of integ3, nominal / range over 8 samples | stab, t_integ3 | 0.922 / 0.896 to 0.952 | 0.949 / 0.914 to 0.990 | 0.952 / 0.928 to 0.979 |
| static SNDR / sampled SNDR of the 20 MHz edge tone (dB) | adc, sndr_static_edge_20m_db and sndr_edge_20m_vssa_db | 56.9 / 45.6 | 52.9 / 42.5 | 53.8 / 50.0 |
| model dynamic range, 20 MHz / 5 MHz range (dB) | model, dr_20m_db and dr_5m_db | 57.3 / 61.6 | 57.6 / 61.8 | 57.6 / 61.5 |
| itov closed-loop bandwidth with 1 pF (MHz) | itov_ac, itov_bw_1p_mhz | 152 | 144 | 167 |
| itov peaking with 1 pF (dB) | itov_ac, itov_peak_1p_db | 1.44 | 0.70 | 1.53 |
| vtoi Gv at 1.2 V common mode (uS) | vtoi_dc, vtoi_gv_1v2_us | 174.9 | 161.3 | 194.2 |
| bias output current (uA) / bias cell VDDA current (uA) | bias_op, ibr_ua and ivdda_ua | 11.94 / 102.1 | 8.39 / 72.1 | 15.01 / 128.2 |

## CPU time

Each ngspice run is single-threaded. The CPU minutes below are the user and system time of each bench, summed over the three crossings (cpu.txt of each corner).

| bench | CPU minutes |
|---|---|
| ac | 14.6 |
| adc | 5.2 |
| func | 2.2 |
| model | 5.0 |
| noise | 7.9 |
| power | 0.7 |
| psrr | 26.1 |
| stab | 4.5 |
| startup | 17.7 |
| thd | 17.9 |
| trim | 37.9 |
| block decks | 0.2 |
| all | 140.1 |

The whole make took 31 minutes of wall time with two cores for each corner, and exited 0. `python3 -m hoyladder.cputime` does not apply to these folders: signoff writes the next run's folder while the run before it is still going, so a run that queued for a core would be counted from that moment.

## Before the supply repair

The first whole run, `make crossings CROSSING_JOBS=1` of 2026-12-24, 09:33 to 10:16 UTC, on the circuit of 628048c, missed two bound rows, both at ss_bcs_hot: psrr_5m read 26.51 dB and psrr_20m_mm 24.61 dB (sample 1 of 8), and psrr_20m held at 30.47 dB. The rail's PMOS sources into the follower gate had 0.011 V over saturation there, and they are now four fingers each (doc/notes/supply.md). That run also read func at -0.70 to -0.78 dB over the crossings, before the feedback resistor centred the gain (doc/notes/gain.md), and its dynamic range read 0.6 to 0.7 dB higher, because the full scale that the rows take at OUT was then 0.67 dB larger than the filter delivered. Its other bound rows differ from the figures above by under 0.35 us in start-up, 0.7 degrees in tia_pm and 0.3 % in cutoff.

The power row, bound at tt, reads 6.00 mW at ss_bcs_hot, where the bias cell gives 15.0 uA against its nominal 10 uA (bias_op), and 4.93 and 4.10 mW at the other two crossings. The adc stretch row, which only prints, is missed at every crossing, as at the locked corners. No block deck failed, and no crossing is added as a row of signoff/hoyladder.toml, since every bound row now holds at all three.
