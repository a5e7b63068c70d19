# Supply rejection

A ripple on VDDA reaches OUT through every block that draws from it. The rail carries most of it, because VINT feeds every integrator branch and VN sets OUT at unity through itov. In the rail each NMOS follower (XMF, and XMF1 in the replica) sits under an NMOS cascode (XMK, XMK1) whose gate GK is VDDA through a pole near 230 kHz (XRK, XCK). Above that pole the follower drains stay still, and below it the replica loop holds VR against the follower's drain conductance. The bias cell's IBR carries a ripple current that the capacitance from its PMOS mirror gate to VSSA draws, and the rail's own mirror gate P does the same. XCX, from VDDA to the cascode node PX of the rail's reference mirror, draws an equal and opposite current. VN leaves the replica midpoint VM through a pole near 460 kHz (XRN, XCN). In each integrator 0.44 of the bank's fixed part returns to VINT, so the current that the bank draws from a VINT ripple nearly cancels the current that the ripple drives through the branches into node B. In the 5 MHz range RANGEH sits at VDDA and reaches each bank's top-plate switch through XRF and XCF.

Rejection is quoted as the psrr bench does, as 20 log of the signal gain over the gain from VDDA to OUT at 1 MHz, which is the ripple under full scale. Referred to S through the signal gain (90 uA peak for 0.5 V peak at the input), 40 dB is 1.8 uA per volt of VDDA.

## Injection paths

benches/blocks/supply_paths.sp is the whole filter wired as cells/hoyladder.spice, with its own VDDA source for each block (bias, rail, vtoi, itov, the EN, RANGE and TRIM level shifters and the banks' VDDA pin) and a 0 V source in each line between blocks. A ripple on one supply at a time splits the whole figure exactly, since the runs are linear. A test voltage or current on one line (VINT into each integrator, VN into itov, RANGEH into each bank, vtoi's current into A1, IBT into itov) gives that line's transfer to OUT, and its ripple in the full run times that transfer is its path. The bank's share of VINT is read as the current through the 55 mOhm series resistor of XCV (and of XCRV in the 5 MHz range) times a current injected at B. The branches' share is the rest of that integrator's VINT path. The deck's sum of lines agrees with the whole figure within 0.25 dB.

The deck takes the trim codes that the psrr bench finds at the corner (tt 15 and 15, ss_hot 8 and 9, ff_cold 24 and 25, ss_cold 24 and 24 for the 20 MHz and 5 MHz ranges) and the common mode of 1.6 V:

```
sed -e 's/^.param code20=16 code5=16/.param code20=8 code5=9/' benches/blocks/supply_paths.sp > build/blocks/supply_paths_ss_hot.sp
python3 -m hoyladder.spice build/blocks/supply_paths_ss_hot.sp --corner ss_hot --out build/blocks/paths_ss_hot_base
```

Before any change, in dB under full scale (schematic throughout, integ2 as its schematic; the whole figure lies within 0.1 dB of the psrr bench with the extracted integ2 at every corner):

| path | tt 20 MHz | ss_hot 20 MHz | ff_cold 20 MHz | ss_cold 20 MHz | tt 5 MHz | ss_hot 5 MHz | ff_cold 5 MHz | ss_cold 5 MHz |
|---|---|---|---|---|---|---|---|---|
| whole filter | 40.4 | 38.4 | 42.5 | 41.2 | 37.9 | 35.7 | 38.4 | 37.8 |
| rail supply | 41.2 | 39.4 | 42.6 | 41.5 | 41.1 | 38.3 | 42.6 | 41.5 |
| bias supply | 48.7 | 47.4 | 50.0 | 49.4 | 48.7 | 46.2 | 50.0 | 49.5 |
| vtoi supply | 55.3 | 55.7 | 52.7 | 51.0 | 55.3 | 55.7 | 52.7 | 51.0 |
| itov supply | 55.9 | 55.7 | 55.6 | 56.2 | 55.5 | 55.4 | 55.2 | 55.8 |
| RANGE level shifter | > 120 | > 120 | > 120 | > 120 | 45.5 | 46.5 | 44.1 | 44.9 |
| TRIM level shifters | 112.3 | 113.6 | 113.0 | 112.0 | 100.1 | 100.5 | 100.3 | 99.7 |
| EN level shifter | 95.2 | 95.0 | 95.3 | 95.9 | 95.0 | 93.8 | 94.5 | 95.3 |
| banks' VDDA pin | > 120 | > 120 | > 120 | > 120 | > 120 | > 120 | > 120 | > 120 |
| VN into itov | 38.2 | 36.7 | 39.6 | 38.5 | 37.8 | 36.3 | 39.2 | 38.1 |
| VINT into the three integrators | 71.7 | 59.7 | 59.2 | 58.2 | 58.3 | 49.6 | 45.8 | 45.7 |
| integ1 bank share of VINT | 52.1 | 49.0 | 55.2 | 54.2 | 39.7 | 36.6 | 42.9 | 41.8 |
| integ1 branches | 51.6 | 49.8 | 53.1 | 52.1 | 39.2 | 37.3 | 40.6 | 39.7 |
| integ1 net | 69.2 | 65.4 | 65.4 | 64.6 | 63.3 | 58.3 | 53.3 | 53.1 |
| integ2 net | 76.7 | 67.7 | 69.9 | 68.9 | 70.0 | 57.3 | 55.6 | 55.5 |
| integ3 net | 71.9 | 68.0 | 68.2 | 67.2 | 65.6 | 62.2 | 56.3 | 56.1 |
| RANGEH into the three banks | > 120 | > 120 | > 120 | > 120 | 45.6 | 46.6 | 44.2 | 45.0 |
| vtoi output current into A1 | 55.4 | 55.8 | 52.7 | 51.0 | 55.4 | 55.8 | 52.7 | 51.0 |
| IBT into itov | 76.0 | 73.2 | 79.0 | 78.3 | 75.6 | 72.8 | 78.6 | 77.9 |
| VINT ripple (dB of VDDA) | -32.8 | -31.5 | -34.1 | -33.0 | -32.8 | -31.4 | -34.1 | -33.0 |
| VN ripple (dB of VDDA) | -38.9 | -37.4 | -40.2 | -39.1 | -38.9 | -37.4 | -40.2 | -39.1 |
| vtoi current into A1 (uA/V) | 0.30 | 0.26 | 0.46 | 0.55 | 0.30 | 0.26 | 0.46 | 0.55 |

VN was the largest single path at every corner, and it came from the rail and from the bias cell through IBR. In each integrator the bank's share and the branches' share were within 0.5 to 2.3 dB of each other and nearly opposite, so the net VINT path was 12 to 24 dB under either. At the low codes of ss_hot the bank's share is slightly the larger, and at the high codes of the cold corners, where more of B's capacitance returns to VSSA, the branches' share is. In the 5 MHz range, where the bank is four times larger, the three nets together came to 45.7 and 45.8 dB at the cold corners. RANGEH added 44.1 to 46.6 dB in the 5 MHz range only. vtoi and itov's own supply gave 51 to 56 dB each.

Within the rail, one-off decks (a copy of the rail with each VDDA connection on its own source and the ladder as its load, ss_hot, not kept) gave VINT 0.020 V/V from XMF's drain, 0.015 V/V at 137 degrees from it from XMF1's drain through the loop, and 0.006 V/V from the PMOS mirror into G. The replica loop has a gain of 1.6 at 1 MHz (crossover 1.6 MHz), and with G held by 1 uF VINT still moved 0.018 V/V against 0.019 V/V with the loop, so the follower's drain conductance (gds over gm 0.023) set VINT. The bias cell's IBR carried 0.35 uA per volt at 1 MHz, which is the charging current of the roughly 60 fF from PB to VSSA copied by the output mirror (a one-off deck of the bias cell alone with diode loads, ss_hot).

## Steps taken in the path deck

Each step changed cells/rail.spice and ran benches/blocks/supply_paths.sp at ss_hot and ff_cold (schematic). The whole figure, in dB for the 20 MHz and 5 MHz ranges:

| rail | ss_hot | ff_cold | what moved |
|---|---|---|---|
| as found | 38.4, 35.7 | 42.5, 38.4 | |
| VN behind 360 kOhm and 2 pF | 52.7, 53.6 | 51.9, 39.2 | VN path 51 dB, VINT unchanged |
| and XCG at 2.4 pF | 53.6, 56.6 | 55.2, 40.4 | VINT 1.1 to 1.6 dB lower, the bias share of VINT higher |
| VN filter, followers 1 um long | 53.0, 53.6 | 51.0, 38.1 | VINT 0.8 to 1.4 dB higher |
| VN filter, cascoded followers | 50.7, 52.6 | 49.7, 42.1 | VINT from the rail 6 dB lower |
| and the reference filter | 49.9, 52.4 | 48.7, 45.4 | the bias share of VINT 11 to 15 dB lower |
| VN and reference filters, no cascode | 51.9, 54.5 | 52.6, 41.4 | |

The followers at 1 um (fifty and 750 fingers) lowered gds over gm 2.8 times, but XMF's gate-drain capacitance, now about 150 fF, coupled VDDA into G with 15 mV per volt, more than the drain conductance had cost. A cascode removes both. Once VN is filtered, vtoi and itov lead in the 20 MHz range and add nearly in phase, and the rail's remaining ripple had partly cancelled them, so the 20 MHz figures fall by 1 to 3 dB as the rail gets quieter.

## Attempts

Every attempt was run with the psrr bench at the four corners, one bench at one corner, with the extracted integ2 and every other block as its schematic:

```
signoff sim signoff/hoyladder.toml psrr --corner CORNER --samples 0 -j 1 --out build/sim/psrr_NAME_CORNER
```

| run | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| before (psrr_base) | 40.40, 37.92 | 38.44, 35.77 | 42.46, 38.39 | 41.10, 37.75 |
| attempt 1 (psrr_a1) | 49.76, 48.20 | 49.89, 52.16 | no figure | 47.64, 45.10 |
| attempt 2 (psrr_a2) | 49.65, 48.24 | 49.80, 52.16 | 48.61, 45.45 | 47.54, 45.14 |
| attempt 3 (psrr_a3) | 48.71, 50.22 | 48.63, 50.69 | 47.58, 48.60 | 47.31, 46.88 |

Figures are in dB for the 20 MHz and 5 MHz ranges, the worse of the two common modes. The trim codes of every attempt are those found before at every corner.

### Attempt 1, failed

VN went behind 360 kOhm (rhigh 0.5 by 110 um) and 2 pF, both followers were cascoded under GK with the same filter, and the same filter went between XMI and XMO to keep the bias cell's ripple off G. At ff_cold the operating point of the first 20 MHz set (code 24, 1.2 V) did not converge: dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with a timestep too small. The same operating point converged when any one of the three resistors was replaced by a small rppd, and with all three at 31, 50, 73, 90, 150 or 200 um instead of 110 um (90 to 570 kOhm at ff_cold). Every operating point of the whole filter already needs gmin stepping, so the failure was taken as numerical. One-off decks then ran the operating point at both ranges, codes 0, 8, 16, 24 and 31 and both common modes at each corner (80 in all) with the 90 um length, and every one converged without falling back to a transient. At ff_cold the 110 um length failed two of its first seven, and the rail as found none of twenty.

### Attempt 2, failed

Attempt 1 with the three resistors at 290 kOhm (rhigh 0.5 by 90 um) and the three capacitors at 2.4 pF, which keeps the poles near 230 kHz at tt (190 kHz at ss_hot, 290 kHz at ff_cold). The rejection met the aim at every corner, 45.1 dB at worst, and psrr_20m_mm came to 46.68 dB (sample 3 of 8 at tt). The three poles lay in series in the start-up path: after EN the reference behind XRI settled in 3.5 us and VN 2.2 us after VM (a transient of the startup deck at tt that saved the rail's nodes, not kept). Start-up rose from 1.5 us to 6.94 us at ss_hot (5.86 us at tt), still under the specification's 10 us, but the func bench, which takes the peak-to-peak of OUT from 4.8 us after EN, read -0.175 dB at ss_hot against -0.532 dB before. A copy of the func deck at ss_hot and 1.6 V that also took the mean of OUT over each half of that window found it drifting 44.8 mV, against 0.006 mV with the rail as found, so the func figure no longer measured the gain. Attempt 2 was dropped for that cause.

### Path deck between attempts 2 and 3

Schematic, worst corners of attempt 2, whole figure in dB for the 20 MHz and 5 MHz ranges:

| rail | ff_cold | ss_cold |
|---|---|---|
| attempt 2 | 48.6, 45.4 | 47.5, 45.1 |
| attempt 2 without the VN filter | 75.0, 43.9 | 56.4, 42.5 |
| attempt 2 with all three resistors at 145 kOhm | 48.5, 42.2 | 46.9, 41.3 |
| cascode and GK filter alone | 50.2, 40.9 | 47.0, 40.1 |
| and XCX at 63 fF | 62.4, 44.7 | 62.1, 43.4 |
| and VN behind 145 kOhm and 2.4 pF | 49.2, 45.2 | 48.5, 44.3 |

With the cascode alone VN still came to -44 dB of VDDA, most of it the bias cell's ripple through the rail's reference. That ripple is a current proportional to frequency, so a capacitor that feeds the opposite current into PX cancels it at every frequency without a pole in the start-up path. XCX was swept from 3 to 10 um square with the VN filter in place. At 8 um (96 fF) VINT came to -49.9, -45.6, -48.5 and -43.0 dB of VDDA at tt, ss_hot, ff_cold and ss_cold, against -36 to -39 dB at 3 um, and only ss_cold would have gained from a larger one. The 20 MHz figures fall as the rail gets quieter, towards the sum of vtoi and itov. A copy of the func deck at ss_hot gave -0.534 dB and 0.015 mV of drift with this rail, and the 80 operating points above all converged.

### Attempt 3

The rail of attempt 2 without the filter between XMI and XMO, with XCX (cap_cmim 8 by 8 um, 96 fF) from VDDA to PX, and with VN's resistor at 145 kOhm (rhigh 0.5 by 45 um), a pole near 460 kHz at tt. GK keeps 290 kOhm and 2.4 pF. The path deck on this rail (build/blocks/paths_CORNER_a3, schematic):

| path | tt 20 MHz | ss_hot 20 MHz | ff_cold 20 MHz | ss_cold 20 MHz | tt 5 MHz | ss_hot 5 MHz | ff_cold 5 MHz | ss_cold 5 MHz |
|---|---|---|---|---|---|---|---|---|
| whole filter | 48.7 | 48.6 | 47.6 | 47.3 | 50.1 | 50.8 | 48.5 | 46.8 |
| rail and bias supplies together | 63.0 | 62.4 | 59.1 | 53.4 | 61.2 | 66.1 | 54.4 | 49.3 |
| vtoi supply | 55.3 | 55.7 | 52.7 | 51.0 | 55.3 | 55.7 | 52.7 | 51.0 |
| itov supply | 56.4 | 56.2 | 56.1 | 56.7 | 56.0 | 55.8 | 55.7 | 56.3 |
| RANGE level shifter | > 120 | > 120 | > 120 | > 120 | 45.5 | 46.5 | 44.1 | 44.9 |
| VN into itov | 64.7 | 61.0 | 61.2 | 55.0 | 64.3 | 60.7 | 60.8 | 54.7 |
| VINT into the three integrators | 90.3 | 73.4 | 73.9 | 68.4 | 75.5 | 63.5 | 60.2 | 55.6 |
| VINT ripple (dB of VDDA) | -49.9 | -45.6 | -48.5 | -43.0 | -49.7 | -45.4 | -48.3 | -42.9 |
| VN ripple (dB of VDDA) | -65.4 | -61.8 | -61.8 | -55.7 | -65.4 | -61.8 | -61.8 | -55.7 |

The rail and the bias cell are given together because XCX cancels the bias cell's ripple only while both see it. Alone, each comes to 50 to 62 dB. RANGEH is now the largest path in the 5 MHz range, then vtoi and itov, and in the 20 MHz range vtoi and itov lead. The RANGEH filter and the bank were left as they were, so integ2 is unchanged. XCX is sized against the estimated wire loads of the bias cell and the rail, and must be sized again from their extraction once they are drawn.

## Rows after attempt 3

Schematic with the extracted integ2, each `signoff sim signoff/hoyladder.toml BENCH --corner CORNER --samples N -j 1` in its own folder build/sim/BENCH_a3_CORNER_N:

| row | run | figure | before |
|---|---|---|---|
| psrr_20m, psrr_5m | psrr, tt | 48.71, 50.22 dB | 40.40, 37.92 dB |
| psrr_20m_mm | psrr, tt, 8 samples | 45.41 dB at sample 1 (45.41 to 52.94) | 39.53 dB |
| psrr_5m in the same samples | psrr, tt, 8 samples | 47.28 to 53.84 dB | |
| fc_20m, fc_5m | trim, tt | 1.114, 1.095 % | |
| fc_20m, fc_5m | trim, ss_hot | 1.114, 2.282 % | 1.031, 2.236 % |
| span_20m, span_5m | trim, tt and ss_hot | 33.69, 35.56 % and 33.97, 35.70 % | 33.25, 35.1 % at ff_cold |
| ripple_20m, ripple_5m | ac, tt | 1.113, 1.016 dB | |
| ripple_20m, ripple_5m | ac, ss_hot | 1.250, 1.048 dB | 1.255 dB (20 MHz) |
| atten_20m, atten_5m | ac, tt and ss_hot | 35.87, 36.43 dB and 35.42, 36.22 dB | 35.37, 36.18 dB at ss_hot |
| func_tt, func | func, tt and ss_hot | -0.495 and -0.533 dB | -0.494 and -0.532 dB |
| startup | startup, tt and ss_hot | 2.47 and 2.98 us | 1.498 us at ss_hot |
| power | power, tt | 3.942 mW | 3.943 mW |
| tia_pm | stab, ss_cold | 49.13 deg | 47.75 deg |
| dr_20m, dr_5m | noise, ss_hot | 57.12, 61.42 dB | 57.06, 61.27 dB |
| model_fc_20m, model_fc_5m | model, tt | 0.037, 0.393 % | |

Start-up is 1.5 us longer than before at ss_hot, mostly VN's pole and GK's, and stays within the specification's 10 us with 7 us to spare. The filters and XCX add no current. VN's filter lowers the output noise slightly, because the rail's noise no longer reaches OUT above its pole.

## Crossing ss_bcs_hot

`make crossings` at 628048c (doc/crossings.md) ran the psrr bench at the crossings for the first time. At ss_bcs_hot (slow devices, fast passives, 3.0 V, 85 C) it read 30.47 dB in the 20 MHz range and 26.51 dB in the 5 MHz range, and psrr_20m_mm fell to 24.61 dB in one of its 8 samples, against the specification's 30 dB. Every locked corner read 42.8 dB or more.

### Cause

benches/blocks/supply_paths.sp no longer matched capbank after the triode zero (its bank probes named nodes of the older bank, and ngspice left stale values in the lines that used them). The deck now reads the present bank, prints the rail and the bias cell on one supply as well as apart, and stops without printing a range whose figures can't all be read. It was run at every corner with the codes that the psrr bench finds there (tt 12 and 13, ss_hot 5 and 7, ff_cold 21 and 22, ss_cold 20 and 22, ff_hot 12 and 13, ff_wcs 5 and 7, ss_bcs_hot 20 and 22 for the 20 MHz and 5 MHz ranges), on the circuit of 628048c with the repaired deck (`python3 -m hoyladder.spice supply_paths.sp --corner CORNER`, every cell as its schematic). Rejection in dB under full scale, ripple in dB of VDDA:

20 MHz range:

| path | tt | ss_hot | ff_cold | ss_cold | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|---|---|---|
| whole filter | 52.5 | 52.0 | 51.6 | 50.2 | 51.9 | 52.1 | 30.8 |
| rail and bias supplies together | 63.7 | 64.5 | 59.1 | 53.6 | 60.2 | 70.2 | 31.0 |
| rail supply alone | 57.4 | 60.9 | 56.4 | 55.2 | 56.7 | 62.0 | 31.5 |
| bias supply alone | 57.3 | 61.9 | 54.9 | 54.5 | 55.8 | 65.1 | 51.7 |
| vtoi supply | 55.3 | 55.7 | 52.7 | 51.0 | 56.3 | 54.8 | 55.9 |
| itov supply | 57.8 | 57.2 | 58.3 | 58.4 | 57.1 | 57.2 | 57.9 |
| VN into itov | 66.8 | 62.2 | 62.3 | 55.4 | 62.2 | 73.9 | 32.1 |
| VINT ripple (dB of VDDA) | -49.9 | -45.6 | -48.6 | -43.0 | -48.0 | -52.2 | -22.8 |
| VN ripple (dB of VDDA) | -67.8 | -63.2 | -63.3 | -56.3 | -63.4 | -74.9 | -33.1 |
| follower gate G ripple (dB of VDDA) | -50.6 | -48.8 | -47.4 | -42.2 | -47.8 | -62.6 | -21.0 |

5 MHz range:

| path | tt | ss_hot | ff_cold | ss_cold | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|---|---|---|
| whole filter | 45.3 | 45.7 | 44.1 | 43.7 | 42.7 | 47.3 | 26.8 |
| rail and bias supplies together | 62.9 | 64.0 | 54.8 | 49.3 | 59.3 | 75.1 | 27.6 |
| rail supply alone | 56.7 | 59.3 | 52.5 | 51.1 | 55.9 | 58.4 | 28.2 |
| bias supply alone | 56.6 | 58.5 | 50.7 | 50.3 | 54.9 | 58.9 | 48.1 |
| vtoi supply | 55.3 | 55.7 | 52.7 | 51.0 | 56.3 | 54.8 | 55.9 |
| itov supply | 57.5 | 56.8 | 57.9 | 58.0 | 56.7 | 56.8 | 57.5 |
| RANGE level shifter | 44.3 | 45.3 | 42.9 | 43.7 | 42.7 | 45.7 | 41.2 |
| VN into itov | 66.4 | 61.8 | 61.9 | 55.0 | 61.9 | 73.5 | 31.7 |
| VINT ripple (dB of VDDA) | -49.8 | -45.5 | -48.5 | -42.9 | -47.9 | -52.2 | -22.8 |
| VN ripple (dB of VDDA) | -67.8 | -63.2 | -63.3 | -56.3 | -63.4 | -74.9 | -33.1 |
| follower gate G ripple (dB of VDDA) | -50.6 | -48.8 | -47.4 | -42.2 | -47.8 | -62.6 | -21.0 |

At ss_bcs_hot the rail alone gives 31.5 and 28.2 dB, against 51 to 62 dB at every other corner, while the bias cell's own path is unchanged. The follower gate G carries -21 dB of the ripple, and VINT and VN follow it. XCX's cancellation is not the cause: the bias cell's share of VINT is -42.9 dB there, as at the locked corners.

The cause is the headroom of the PMOS sources XMPS1 to XMPS4 that feed G. At ss_bcs_hot the constant-gm bias cell gives 15.0 uA on each output instead of 10 uA (fast resistors, and the heat lowers the mobility), the followers carry 1085 uA, and G rises to 0.410 V under VDDA at 3.0 V. Each 24/6 um source then has 0.011 V over its saturation voltage of 0.398 V, its drain conductance rises 26 times to 3.24 uS, and G follows VDDA through it. benches/blocks/rail_headroom.sp shows that it is the headroom alone: it adds a current to the rail's reference at one corner and prints the source's margin and the rail's ripple. At ss_hot, which has 0.189 V of margin as built, 5 uA more (15.8 uA) brings the margin to -0.018 V and the whole filter from 45.7 to 33.8 dB in the 5 MHz range, the failure of ss_bcs_hot at the corner where the psrr bench is run in CI. Design review case R8 had taken the follower's headroom at -40 C with fast resistors, and the hot case with fast resistors was not covered by a locked corner.

### Attempt 1

Each source into G (and the diode XMPD that they copy) became four 24/6 um fingers in parallel, four times the width at the same length and current, which lowers the saturation voltage from 0.398 V to 0.235 V at 15 uA (ss_bcs_hot). Their gate-drain overlap at P is four times larger, so XCX went from 96 fF to 192 fF (11.3 um square) to take the larger charging current of P. The rail draws the same current.

The psrr bench on the whole filter (`signoff sim CONFIG psrr --corner CORNER --samples 0 -j 1 --out build/sim/psrr_a1rf_CORNER`, CONFIG signoff/hoyladder.toml at the locked corners and benches/crossings.toml at the crossings, with the extracted integ2, on the circuit that also carries the centred gain of doc/notes/gain.md), in dB for the 20 MHz and 5 MHz ranges:

| corner | before (628048c) | attempt 1 |
|---|---|---|
| tt | 52.52, 45.37 | 55.01, 46.43 |
| ss_hot | 51.89, 45.73 | 53.93, 47.24 |
| ff_cold | 51.66, 44.20 | 53.76, 45.14 |
| ss_cold | 50.27, 43.68 | 53.18, 45.71 |
| ff_hot | 51.95, 42.78 | 55.91, 43.63 |
| ff_wcs | 52.10, 47.44 | 53.10, 48.42 |
| ss_bcs_hot | 30.47, 26.51 | 49.67, 39.10 |

The same rail without the gain change (psrr_a1 runs at each corner) read within 0.6 dB of these. psrr_20m_mm at tt reads 49.20 dB at worst over its 8 samples (build/sim/psrr_a1rf_tt_8), and psrr_5m 44.20 to 49.72 dB in the same samples. The stretch figure of 40 dB holds at the four locked corners and at ff_hot and ff_wcs, and ss_bcs_hot reads 39.10 dB in the 5 MHz range.

The path deck on this rail:

20 MHz range:

| path | tt | ss_hot | ff_cold | ss_cold | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|---|---|---|
| whole filter | 55.0 | 53.9 | 53.8 | 53.0 | 55.8 | 53.1 | 49.9 |
| rail and bias supplies together | 68.0 | 67.6 | 72.6 | 63.3 | 74.8 | 65.7 | 51.7 |
| rail supply alone | 56.5 | 59.9 | 56.7 | 59.7 | 56.7 | 60.8 | 60.9 |
| bias supply alone | 59.2 | 64.4 | 56.4 | 56.0 | 57.6 | 68.1 | 52.0 |
| vtoi supply | 55.3 | 55.7 | 52.7 | 51.0 | 56.3 | 54.8 | 56.0 |
| itov supply | 58.5 | 57.9 | 58.9 | 59.1 | 57.8 | 57.9 | 58.6 |
| VN into itov | 67.0 | 65.5 | 81.0 | 65.3 | 71.7 | 61.6 | 53.0 |
| VINT ripple (dB of VDDA) | -58.5 | -54.6 | -60.7 | -51.2 | -76.9 | -48.5 | -42.4 |
| VN ripple (dB of VDDA) | -67.3 | -65.8 | -81.3 | -65.5 | -72.2 | -62.0 | -53.4 |
| follower gate G ripple (dB of VDDA) | -45.0 | -44.5 | -45.8 | -43.5 | -44.6 | -42.6 | -39.0 |

5 MHz range:

| path | tt | ss_hot | ff_cold | ss_cold | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|---|---|---|
| whole filter | 46.3 | 47.2 | 45.0 | 45.6 | 43.6 | 48.3 | 39.1 |
| rail and bias supplies together | 67.4 | 67.7 | 67.2 | 58.3 | 74.2 | 63.3 | 47.9 |
| rail supply alone | 55.8 | 57.4 | 52.6 | 55.4 | 55.8 | 56.0 | 56.8 |
| bias supply alone | 58.4 | 60.1 | 52.0 | 51.5 | 56.6 | 60.5 | 48.2 |
| vtoi supply | 55.3 | 55.7 | 52.7 | 51.0 | 56.3 | 54.8 | 56.0 |
| itov supply | 58.1 | 57.5 | 58.6 | 58.7 | 57.4 | 57.5 | 58.2 |
| RANGE level shifter | 44.3 | 45.3 | 42.9 | 43.7 | 42.7 | 45.7 | 41.2 |
| VN into itov | 66.6 | 65.1 | 80.6 | 64.9 | 71.4 | 61.3 | 52.6 |
| VINT ripple (dB of VDDA) | -58.9 | -54.8 | -60.2 | -51.0 | -76.0 | -48.6 | -42.3 |
| VN ripple (dB of VDDA) | -67.3 | -65.8 | -81.3 | -65.5 | -72.2 | -62.0 | -53.4 |
| follower gate G ripple (dB of VDDA) | -45.0 | -44.5 | -45.8 | -43.5 | -44.6 | -42.6 | -39.0 |

The source's margin is 0.170 V at ss_bcs_hot, 0.238 V at ss_cold and 0.324 V at ss_hot (rail_headroom.sp at the psrr codes of the 5 MHz range, one run at each of those corners on this rail). At ss_bcs_hot a further 5 uA into the reference (20 uA, a third more) would take it to 0.015 V and the rejection to 25.7 dB, so the margin covers about a third more bias current than the hottest, fastest-resistor corner gives. benches/blocks/filter_op.sp solved the whole filter's operating point at both ranges, codes 0, 8, 16, 24 and 31 and both input common modes at all seven corners (140 in all) with gmin and source stepping and no transient fallback, and the least margin of the sources was the 0.170 V of ss_bcs_hot.

The 30 dB does not rest on XCX. With XCX left out of the rail of attempt 1 (a scratch copy of the path deck, every cell as its schematic), the whole filter reads:

20 MHz range:

| path | tt | ss_hot | ff_cold | ss_cold | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|---|---|---|
| whole filter | 47.3 | 50.8 | 45.7 | 45.9 | 45.2 | 52.9 | 40.6 |
| rail and bias supplies together | 47.7 | 52.1 | 44.9 | 44.1 | 46.0 | 55.3 | 40.7 |
| rail supply alone | 50.3 | 54.4 | 47.4 | 46.7 | 48.6 | 57.5 | 43.4 |
| bias supply alone | 59.2 | 64.4 | 56.4 | 56.0 | 57.6 | 68.1 | 52.0 |
| vtoi supply | 55.3 | 55.7 | 52.7 | 51.0 | 56.3 | 54.8 | 56.0 |
| itov supply | 58.5 | 57.9 | 58.9 | 59.1 | 57.8 | 57.9 | 58.6 |
| VN into itov | 47.3 | 47.8 | 46.3 | 45.4 | 45.8 | 49.9 | 41.7 |
| VINT ripple (dB of VDDA) | -33.7 | -32.9 | -34.3 | -33.4 | -33.4 | -33.7 | -31.8 |
| VN ripple (dB of VDDA) | -47.6 | -48.1 | -46.5 | -45.6 | -46.3 | -50.2 | -42.1 |
| follower gate G ripple (dB of VDDA) | -31.4 | -30.6 | -31.9 | -30.8 | -31.0 | -31.6 | -29.2 |

5 MHz range:

| path | tt | ss_hot | ff_cold | ss_cold | ff_hot | ff_wcs | ss_bcs_hot |
|---|---|---|---|---|---|---|---|
| whole filter | 40.3 | 43.9 | 36.8 | 36.9 | 38.2 | 45.9 | 33.4 |
| rail and bias supplies together | 47.0 | 48.9 | 40.7 | 39.8 | 45.1 | 49.7 | 37.0 |
| rail supply alone | 49.6 | 51.7 | 43.3 | 42.4 | 47.7 | 52.6 | 39.8 |
| bias supply alone | 58.4 | 60.2 | 52.0 | 51.5 | 56.6 | 60.5 | 48.2 |
| vtoi supply | 55.3 | 55.7 | 52.7 | 51.0 | 56.3 | 54.8 | 56.0 |
| itov supply | 58.1 | 57.5 | 58.6 | 58.7 | 57.4 | 57.5 | 58.2 |
| RANGE level shifter | 44.3 | 45.3 | 42.9 | 43.7 | 42.7 | 45.7 | 41.2 |
| VN into itov | 47.0 | 47.4 | 45.9 | 45.0 | 45.4 | 49.5 | 41.3 |
| VINT ripple (dB of VDDA) | -33.7 | -32.8 | -34.3 | -33.3 | -33.3 | -33.7 | -31.7 |
| VN ripple (dB of VDDA) | -47.6 | -48.1 | -46.5 | -45.6 | -46.3 | -50.2 | -42.1 |
| follower gate G ripple (dB of VDDA) | -31.4 | -30.6 | -31.9 | -30.8 | -31.0 | -31.6 | -29.2 |

so 33.4 dB at worst (ss_bcs_hot, 5 MHz range) without any cancellation, and XCX adds 3 to 9 dB, which is what keeps the 40 dB stretch at the locked corners. What is left at ss_bcs_hot is the bias cell's ripple in IBR, which XCX cancels less well there because its cap_cmim is at the fast-passive value while the gate capacitance it answers is at the slow-device value. XCX must still be sized again from the extraction of the rail and the bias cell once they are drawn.

Rows of attempt 1 run beside the psrr bench (schematic with the extracted integ2, `signoff sim signoff/hoyladder.toml BENCH --corner CORNER --samples 0 -j 1`, on the rail alone before the gain change): power 4.777 mW at tt (4.774 before), startup 2.81 us at tt and 3.31 us at ss_hot, tia_pm 53.20 deg at ss_cold, dr_20m and dr_5m 57.21 and 61.50 dB at ss_hot. Every locked row with the final circuit is in the README's table from the `.ci/run` that closed this work, and the crossings in doc/crossings.md.
