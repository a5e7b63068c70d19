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
From `make crossings CROSSING_JOBS=1` of 2026-12-24, 09:33 to 10:16 UTC, at commit 564fc62 on branch crossings, whose circuit is that of main at 628048c (schematic with the extracted integ2).

| row | limit | unit | ff_hot | ff_wcs | ss_bcs_hot | status |
|---|---|---|---|---|---|---|
| func_tt | -1 to 1 | dB | -0.779 | -0.7036 | -0.7101 | reported, bound at tt |
| func | -1 to 1 | dB | -0.779 | -0.7036 | -0.7101 | met |
| ripple_20m | at most 1.5 | dB | 1.049 | 1.144 | 1.203 | met |
| ripple_5m | at most 1.5 | dB | 1.02 | 1.011 | 1.091 | met |
| ripple_20m_mm | at most 1.5 | dB | 1.124 (sample 1) | 1.272 (sample 7) | 1.262 (sample 1) | met |
| ripple_5m_mm | at most 1.5 | dB | 1.059 (sample 1) | 1.14 (sample 7) | 1.102 (sample 1) | met |
| ripple_20m_stretch | at most 1 | dB | 1.049 | 1.144 | 1.203 | stretch missed at ff_hot, ff_wcs, ss_bcs_hot |
| ripple_5m_stretch | at most 1 | dB | 1.02 | 1.011 | 1.091 | stretch missed at ff_hot, ff_wcs, ss_bcs_hot |
| fc_20m | at most 5 | % | 1.187 | 1.293 | 1.562 | met |
| fc_5m | at most 5 | % | 0.5683 | 2.493 | 1.58 | met |
| fc_20m_mm | at most 5 | % | 2.904 (sample 1) | 3.746 (sample 4) | 3.686 (sample 1) | met |
| fc_5m_mm | at most 5 | % | 2.777 (sample 5) | 3.344 (sample 4) | 3.601 (sample 1) | met |
| span_20m | at least 30 | % | 32.88 | 33.14 | 32.61 | met |
| span_5m | at least 30 | % | 34.61 | 34.74 | 34.34 | met |
| untrimmed_20m | none | % | -9.868 | -23.86 | 7.239 | reported |
| untrimmed_5m | none | % | -6.812 | -21.9 | 12.21 | reported |
| atten_20m | at least 30 | dB | 35.54 | 35.87 | 35.83 | met |
| atten_5m | at least 30 | dB | 36.3 | 37.01 | 37.26 | met |
| psrr_20m | at least 30 | dB | 51.95 | 52.1 | 30.47 | met |
| psrr_5m | at least 30 | dB | 42.78 | 47.44 | 26.51 | missed at ss_bcs_hot |
| psrr_20m_mm | at least 30 | dB | 48.24 (sample 1) | 47.36 (sample 1) | 24.61 (sample 1) | missed at ss_bcs_hot |
| psrr_20m_stretch | at least 40 | dB | 51.95 | 52.1 | 30.47 | stretch missed at ss_bcs_hot |
| psrr_5m_stretch | at least 40 | dB | 42.78 | 47.44 | 26.51 | stretch missed at ss_bcs_hot |
| thd | at most -40 | dBc | -51.57 | -50.35 | -53 | met |
| thd_mm | at most -40 | dBc | -46.02 (sample 5) | -44.85 (sample 5) | -47.99 (sample 5) | met |
| dr_20m | at least 54 | dB | 57.66 | 57.94 | 57.96 | met |
| dr_5m | at least 54 | dB | 61.94 | 62.22 | 61.78 | met |
| power | at most 5 | mW | 4.924 | 4.097 | 5.958 | reported, bound at tt |
| tia_pm | at least 45 | deg | 54.06 | 58.5 | 54.34 | met |
| startup | at most 10 | us | 2.236 | 3.108 | 1.838 | met |
| startup_mm | at most 10 | us | 2.292 (sample 5) | 3.21 (sample 5) | 1.882 (sample 5) | met |
| model_fc_20m | at most 3 | % | 0.06389 | 0.1368 | 0.1146 | met |
| model_fc_5m | at most 3 | % | 0.6894 | 0.4055 | 0.4277 | met |
| tia_pm_mm | at least 45 | deg | 53.08 (sample 8) | 57.7 (sample 8) | 53.38 (sample 8) | met |
| adc_loss_stretch | at most 1 | dB | 10.61 | 9.319 | 3.457 | stretch missed at ff_hot, ff_wcs, ss_bcs_hot |
<!-- end of crossings table -->

## Figures printed beside the rows

The same run printed these figures beside the rows. The source names the bench's log, or the block deck, and its line.

| figure | source | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|
| THD of a full-scale tone at 0.93 of the ripple edge, 20 MHz range (dBc) | noise, full scale at 16.98 MHz | -52.8 | -46.3 | -48.8 |
| the same in the 5 MHz range (dBc) | noise, full scale at 4.25 MHz | -47.9 | -45.2 | -45.8 |
| THD of a full-scale 1 MHz tone, 20 MHz range (dBc) | noise, full scale at 1.00 MHz | -42.2 | -41.9 | -44.4 |
| THD of a full-scale 1 MHz tone, 5 MHz range (dBc) | noise, full scale at 1.00 MHz | -41.5 | -39.7 | -43.4 |
| integ1 A side, peak over quiescent current at the 20 MHz edge tone | noise, integ1 A side | 2.30 (105 of 45.5 uA) | 2.66 (93.5 of 35.1 uA) | 2.29 (116 of 50.7 uA) |
| integ3 A side, peak over quiescent current at the 20 MHz edge tone | noise, integ3 A side | 2.35 (171 of 72.5 uA) | 2.83 (159 of 56.0 uA) | 2.31 (187 of 80.8 uA) |
| psrr_5m over the 8 psrr samples (dB), bound by no row | psrr, mismatch | 41.1 to 44.5 | 44.6 to 50.7 | 20.1 to 34.3 |
| VDDA current at rest (mA), nominal / range over 8 samples | startup, ivdd1 | 1.64 / 1.55 to 1.74 | 1.24 / 1.16 to 1.33 | 1.99 / 1.89 to 2.08 |
| OUT at rest (V), nominal / sigma over 8 samples | startup, out_q_v | 0.778 / 0.020 | 0.753 / 0.022 | 0.916 / 0.019 |
| T of integ1, nominal / range over 8 samples | stab, t_integ1 | 0.952 / 0.916 to 0.975 | 0.977 / 0.930 to 1.009 | 0.974 / 0.944 to 0.995 |
| T of integ3, nominal / range over 8 samples | stab, t_integ3 | 0.922 / 0.896 to 0.952 | 0.949 / 0.914 to 0.990 | 0.953 / 0.928 to 0.979 |
| static SNDR / sampled SNDR of the 20 MHz edge tone (dB) | adc, sndr_static_edge_20m_db and sndr_edge_20m_vssa_db | 57.0 / 46.4 | 53.0 / 43.7 | 53.7 / 50.2 |
| model dynamic range, 20 MHz / 5 MHz range (dB) | model, dr_20m_db and dr_5m_db | 58.0 / 62.2 | 58.2 / 62.5 | 58.3 / 62.2 |
| itov closed-loop bandwidth with 1 pF (MHz) | itov_ac, itov_bw_1p_mhz | 154 | 147 | 170 |
| itov peaking with 1 pF (dB) | itov_ac, itov_peak_1p_db | 1.37 | 0.64 | 1.45 |
| vtoi Gv at 1.2 V common mode (uS) | vtoi_dc, vtoi_gv_1v2_us | 174.9 | 161.3 | 194.2 |
| bias output current (uA) / bias cell VDDA current (uA) | bias_op, ibr_ua and ivdda_ua | 11.94 / 102.1 | 8.39 / 72.1 | 15.01 / 128.2 |

## CPU time

Each ngspice run is single-threaded. The CPU minutes below are summed over the three crossings.

| bench | CPU minutes |
|---|---|
| ac | 12.2 |
| adc | 4.1 |
| func | 2.6 |
| model | 4.0 |
| noise | 5.5 |
| power | 0.6 |
| psrr | 23.4 |
| stab | 3.5 |
| startup | 11.7 |
| thd | 13.3 |
| trim | 36.3 |
| block decks | 0.4 |
| all | 117.6 |

In the run at the head of the rows' table, the whole make took 42.8 minutes of wall time and 118.0 CPU minutes (/usr/bin/time, user and system), about 37 to 43 minutes at each corner on its one core. Its Makefile wrote no cpu.txt yet, so the table splits the run by the times of the bench logs, which give each bench's CPU time while a corner runs one ngspice at a time. `python3 -m hoyladder.cputime` does not apply to these folders. signoff writes the next run's folder while the run before it is still going, so a run that queued for a core is counted from that moment, and the file times of this run add up to 203.7 minutes.

## Notes on the run at 628048c

psrr_5m and psrr_20m_mm are missed at ss_bcs_hot, the only misses of a bound row. Their rail repair is separate work, and these figures are the baseline before it. The power row, bound at tt, reads 5.96 mW at ss_bcs_hot (4.90 mW in the run at 1db11c2), where the bias cell gives 15.0 uA against its nominal 10 uA (bias_op). The adc stretch row, which only prints, is missed at every crossing, as at the locked corners. The target exited non-zero for the two psrr misses. Its Makefile at 564fc62 also counted the power row's exit at ss_bcs_hot as a failed bench, which the present Makefile leaves to the closing table.
