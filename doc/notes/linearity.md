# Full-scale linearity at the band edge

A full-scale tone (0.5 V peak differential at the input, 90 uA peak of Is at tt) at 0.93 of the ripple edge, 16.98 MHz in the 20 MHz range and 4.25 MHz in the 5 MHz range, is the hardest signal for the ladder's class-AB branches. The noise bench prints its THD at OUT as thd_fs_edge_20m_dbc and thd_fs_edge_5m_dbc. The aim is -40 dBc at every corner in both ranges.

The integrators' PMOS devices take their current from VINT, and their NMOS devices return it to VSSA. A signal current passed from a push-pull copy into the complementary diode of the next node leaves the VINT current unchanged, because the copy's PMOS half sources what the diode's PMOS half gives up. The two ends of the ladder are not balanced in this way. vtoi, which runs from VDDA, drives A1, so the PMOS half of integ1's A pair gives up half of Is, and integ3's output copy sources half of the current into S, which itov returns to VDDA. At the band edge the two halves no longer cancel, and the difference flows through the rail follower's output impedance. Each of integ1 and integ3 therefore has an NMOS device from VINT (XMBAL) with its gate on the node whose PMOS half is unbalanced, which draws the same signal current from VINT. XMBAL in integ1 repeats the NMOS half of the A pair (5 a units, 41 uA at tt), and XMBAL in integ3 the NMOS half of the output copy (15 b units, 60 uA at tt). Both only add gate capacitance to A1 and B3, and integ3's cpar holds the 83 fF at B3.

The ladder's own second harmonic comes mostly from the swing of node B3, so node B of integ3 works at 1.5 times the admittance of the other nodes. Its copies, XMBAL and bank are 1.5 times those of the first design, which lowers the swing of B3 for the same currents into B2 and S (attempts 2 and 3 below).

## Measurements before any change

Every figure in this section is schematic and comes from the circuit at commit 01bd110, which is that of 5ac4ab5.

benches/blocks/ladder_fs.sp drives the ladder alone with 90 uA peak at 17 MHz into A1 and holds S at VN. No branch leaves its range. The least current of any device over the settled record is 0.17 times its rest value (the NMOS of integ1's A pair at ss_cold), and the largest excursions are 2.48 times (integ1's A pair at ss_cold) and 2.4 times (integ3's copies at ff_cold and ss_cold).

| figure at 17 MHz, ladder alone | ff_cold | ss_cold |
|---|---|---|
| THD of the current into S (dBc) | -35.6 | -35.7 |
| integ1 A pair NMOS, least and largest over rest | 0.25, 2.22 | 0.17, 2.48 |
| integ2 copies, least and largest over rest | 0.28, 2.23 | 0.25, 2.28 |
| integ3 copies, least and largest over rest | 0.25, 2.40 | 0.24, 2.42 |
| integ3 A pair NMOS, least and largest over rest | 0.29, 2.08 | 0.19, 2.38 |

benches/blocks/filter_fs.sp runs the whole filter with the tone, with current probes between vtoi and A1 and between integ3 and S, and once more with VINT held by 1 F. Its codes come from the corner's own cutoff at code 16, so they can differ by one from the trim bench's. Its THD at OUT agrees with the noise bench's within 0.15 dB (-32.66 against -32.6 dBc at ff_cold and -36.8 against -36.8 dBc at tt in the 20 MHz range, the noise bench with the extracted integ2). At ff_cold it gives:

| figure at ff_cold | 20 MHz range | 5 MHz range |
|---|---|---|
| THD at OUT (dBc) | -32.7 | -31.5 |
| second and third harmonic at OUT (dBc) | -33.0, -45.2 | -31.9, -42.2 |
| THD of the current into S (dBc) | -32.7 | -31.6 |
| second and third harmonic of vtoi's current into A1 (dBc) | -42.9, -38.5 | -54.3, -51.3 |
| VINT at the tone and at twice it (mV) | 5.8, 0.96 | 6.6, 1.1 |
| THD at OUT with VINT held (dBc) | -39.0 | -38.6 |

itov adds nothing that the figures resolve, since the current into S carries the same distortion as OUT. vtoi's harmonics fall at 34 and 51 MHz in the 20 MHz range, where the ladder attenuates them, and in the 5 MHz range they are below -51 dBc. VINT is the largest contributor: the tone on VINT modulates every copy's PMOS, and the second harmonic at OUT falls from -33.0 to -40.1 dBc when VINT is held. Trial devices added to the deck for one run, an NMOS from VINT gated by A1 and one gated by B3, brought VINT's ripple at the tone from 5.8 to 0.68 mV and the THD at OUT to -38.4 dBc (A1 alone gave 3.0 mV and -35.1 dBc).

With VINT held, benches/blocks/ladder_fs_scale.sp doubles one integrator's A side (its a units) or its node B (every b unit and the bank) at a time. Neither changes the small-signal response, and each halves that side's excursion against its rest current. At ff_cold:

| case, ladder alone, VINT held | THD at S (dBc) | second, third harmonic (dBc) |
|---|---|---|
| unscaled | -38.55 | -39.0, -48.5 |
| integ1 A side doubled | -38.65 | -39.2, -48.0 |
| integ1 node B doubled | -38.72 | -39.3, -47.9 |
| integ2 A side doubled | -38.60 | -39.1, -48.0 |
| integ2 node B doubled | -40.04 | -40.7, -48.7 |
| integ3 A side doubled | -38.56 | -39.2, -47.2 |
| integ3 node B doubled | -41.73 | -41.9, -55.9 |

The A sides contribute little, although integ1's A pair makes the largest excursion. The ladder's own distortion is a second harmonic that comes from the swing of nodes B3 and B2 (in amplitude, about 57 % from integ3 and 36 % from integ2). It is not the drain modulation of the copies: a scratch copy of the deck in which the copies into A2, B1, A3 and B2 drive a drain held at their load's level through an ideal mirror gave -38.1 to -38.7 dBc. It is not the gate capacitance at B3 either, since a 10-finger NMOS or PMOS gate added there as a capacitor moved it by 0.2 dB (scratch copy). Nor is it the static law of one copy, whose second harmonic at 2.2 times its rest current is -56 dBc at ff_cold, -57 dBc at ss_cold, -50 dBc at ss_hot and -62 dBc at tt (benches/blocks/integ_range.sp, B swept). Every node B carries a second harmonic of -40.7 to -41.5 dBc in the ladder, which each copy passes on.

## Attempt 1: balancing the VINT current at the ends of the ladder

XMBAL was added to integ1 and integ3 as described above. The power bench gives 4.174 mW at tt against 3.943 mW before (`signoff sim signoff/hoyladder.toml power --corner tt --samples 0 -j 1`, with the zero of doc/notes/ripple.md, which draws no current). THD of the full-scale edge tone in dBc:

| corner | 20 MHz before | 20 MHz after | 5 MHz before | 5 MHz after | run after |
|---|---|---|---|---|---|
| tt | -36.8 | -49.6 | -35.3 | -46.7 | filter_fs.sp, schematic |
| ss_hot | -40.4 | -45.3 | -39.3 | -44.2 | filter_fs.sp, schematic |
| ff_cold | -32.6 | -38.28 | -31.5 | -37.58 | noise bench, extracted integ2 |
| ss_cold | -32.9 | -39.21 | -32.0 | -38.69 | noise bench, extracted integ2 |

The figures before are those of the `.ci/run` at 5ac4ab5 (noise bench, extracted integ2). The runs after are `python3 -m hoyladder.spice benches/blocks/filter_fs.sp --corner CORNER` and `signoff sim signoff/hoyladder.toml noise --corner CORNER --samples 0 -j 1`. With XMBAL, filter_fs.sp gives -38.15 and -37.67 dBc at ff_cold, within 0.13 dB of the noise bench. VINT's ripple at the tone falls from 5.8 to 0.57 mV at ff_cold, and holding VINT now gains only 0.6 dB. The cold corners are still 0.8 to 2.4 dB short of the aim, because of the ladder's own second harmonic described above.

## The circuit after attempt 1

The zero of attempt 1 of doc/notes/ripple.md was added after this attempt. The circuit with both gives in the noise bench (`signoff sim signoff/hoyladder.toml noise --corner CORNER --samples 0 -j 1`, schematic with the extracted integ2):

| corner | edge, 20 MHz (dBc) | edge, 5 MHz (dBc) | 1 MHz full scale, 20 MHz (dBc) | dr_20m (dB) | dr_5m (dB) |
|---|---|---|---|---|---|
| tt | -49.65 | -47.06 | -42.89 | 58.19 | 62.25 |
| ss_hot | -44.99 | -44.52 | -42.81 | 57.13 | 61.27 |
| ff_cold | -38.46 | -37.60 | -41.95 | 59.42 | 63.15 |
| ss_cold | -39.38 | -38.71 | -42.23 | 59.37 | 63.06 |

The aim is met at tt and ss_hot and missed by 0.6 to 2.4 dB at the cold corners. The full-scale 1 MHz tone of the 5 MHz range (0.2 of its cutoff) gives -38.5 and -38.4 dBc at ff_cold and ss_cold, so the remaining distortion is not confined to the band edge.

## Rows after attempt 1

Besides the noise bench above, these rows were run on the circuit after attempt 1, schematic with the extracted integ2 (`signoff sim signoff/hoyladder.toml BENCH --corner CORNER --samples 0 -j 1`):

| row | corner | after | before (5ac4ab5) |
|---|---|---|---|
| power (mW) | tt | 4.174 | 3.943 |
| thd (dBc) | ss_cold | -48.87 | -49.0 |
| tia_pm (deg) | ss_cold | 47.71 | 47.75 |
| startup (us) | ss_hot | 1.508 | 1.498 |
| psrr_20m, psrr_5m (dB) | ss_hot | 38.39, 35.53 | 38.44, 35.77 |
| psrr_20m, psrr_5m (dB) | tt | 40.34, 37.92 | |
| psrr_20m, psrr_5m (dB) | ff_cold | 42.45, 38.51 | |
| psrr_20m, psrr_5m (dB) | ss_cold | 41.09, 37.77 | |

The before column is the worst corner of the `.ci/run` at 5ac4ab5, where psrr ran from 38.44 to 42.46 dB (20 MHz) and 35.77 to 38.39 dB (5 MHz). psrr_5m at ss_hot lost 0.24 dB. These runs do not separate the two changes that can account for it: the trimmed codes fell by one at every corner with the longer zero, and the best VINT share of the banks depends on the code (doc/notes/integ.md), while XMBAL adds 81 uA to the follower's load.

## What the cold corners need

At the cold corners the b unit runs at gm/ID 9.6 against 8.0 at tt (benches/blocks/ladder_t.sp), and the fast passives raise the full-scale current by 12 % (vtoi's Gv of 198 uS against 177 uS), so every copy swings further from its rest current. The scaling runs above put 57 % of the remaining second harmonic in node B3 and 36 % in node B2. Doubling node B3 alone gains 3.2 dB in the ladder with VINT held (table above) and would cost about 160 uA with its XMBAL (0.53 mW), and node B2 belongs to the drawn integ2. A third of that scaling (about 50 uA, 4.34 mW in all at tt) was estimated at 1 dB and was not tried. A rail that lowered the b unit's gm/ID at the cold corners (doc/notes/rail.md) would act on every integrator at once.

## Attempt 2: node B of integ3 scaled up

The rail has changed since attempt 1 (cascoded followers under a filtered gate). The edge tone was measured again on that circuit before any change, with `signoff sim signoff/hoyladder.toml noise --corner CORNER --samples 0 -j 1` (schematic with the extracted integ2). It gave -38.52 and -37.58 dBc at ff_cold and -39.44 and -38.68 dBc at ss_cold (20 and 5 MHz ranges), within 0.06 dB of the figures after attempt 1.

Scratch copies of the noise bench's own edge-tone deck (the extracted integ2, the bench's trim code) were then run at ff_cold with integ3 changed through alterparam. Node B of integ3 was scaled as a whole: its own copy, both output copies, XMBAL and the bank, so that the small-signal response stays that of the ladder except for the rounding of the own copy, which must stay at 0.9 of the output copies.

| change at ff_cold, scratch runs | 20 MHz THD, H2, H3 (dBc) | 5 MHz THD, H2, H3 (dBc) |
|---|---|---|
| none | -38.52, -40.08, -43.74 | -37.58, -39.17, -42.71 |
| 34 pF more on VINT | -38.74 | -37.64 |
| VINT held by 1 F | -39.05 | -38.49 |
| node B3 x1.2 (own 11, copies and XMBAL 12) | -40.02, -41.32, -45.88 | -38.95, -40.42, -44.36 |
| node B3 x1.4 (own 13, copies and XMBAL 14) | -41.12, -42.33, -47.26 | -40.00, -41.49, -45.37 |
| the same with XMBAL left at 10 | -39.80 | -38.61 |
| node B3 x1.5 (own 14, copies and XMBAL 15) | -41.58 | -40.45 |
| node B3 x1.5 (own 13, copies and XMBAL 15) | -41.51 | -40.31 |
| node B3 x2 | -43.27, -44.55, -49.22 | -42.21, -43.90, -47.15 |

More capacitance on VINT does little, because VINT's ripple at the tone (0.57 mV at 20 MHz, 0.89 mV at 5 MHz) is set by the banks' VINT shares and not by its decoupling. Scaling node B3 lowers the second and the third harmonic together. XMBAL must follow the output copy, or the larger output copy unbalances VINT again (1.3 dB lost). Every b unit costs about 4 uA at tt, so x1.4 costs 16 units (64 uA) and x1.5 19 units, which leaves no room under the 0.25 mW that this work may add.

integ3 now has an own copy of 13 fingers, copies of 14 into B2 and S, an XMBAL of 14 fingers and a bank of 14.41 pF with cpar of 1.0 pF. The own copy is 3.2 % stronger than 0.9 of the output copies, which lowers the passband gain by 0.15 dB and makes the terminations unequal (attempt 2 of doc/notes/ripple.md corrects the element values that follow). Figures from `signoff sim signoff/hoyladder.toml noise --corner CORNER --samples 0 -j 1`, schematic with the extracted integ2, before any change of the element values:

| corner | edge, 20 MHz (dBc) | edge, 5 MHz (dBc) | 1 MHz full scale, 5 MHz range (dBc) | dr_20m (dB) | dr_5m (dB) |
|---|---|---|---|---|---|
| tt | -53.44 | -48.29 | -41.54 | 58.02 | 62.18 |
| ss_hot | -46.88 | -46.53 | -40.18 | 57.00 | 61.37 |
| ff_cold | -41.14 | -40.01 | -38.79 | 59.31 | 62.93 |
| ss_cold | -41.74 | -40.87 | -38.77 | 59.23 | 62.86 |

The power bench gives 4.336 mW at tt against 4.174 mW before (`signoff sim signoff/hoyladder.toml power --corner tt --samples 0 -j 1`). The aim is met at every corner, with no margin at ff_cold in the 5 MHz range. With the element values of attempt 2 of doc/notes/ripple.md (c of 7.17 pF in integ1 and 15.13 pF in integ3, zero of 0.40 ns) the same bench gives -41.10 and -39.90 dBc at ff_cold and -41.84 and -40.98 dBc at ss_cold, so the aim is missed again at ff_cold in the 5 MHz range.

## Attempt 3: node B of integ3 scaled up 1.5 times

The scratch runs of attempt 2 give 0.3 to 0.45 dB more for x1.5 than for x1.4 at ff_cold in the 5 MHz range. integ3 now has copies of 15 fingers into B2 and S, an XMBAL of 15 fingers and an own copy of 14 fingers, 3.7 % stronger than 0.9 of the output copies (13 fingers would be 3.7 % weak and gave 0.14 dB less in the scratch runs). The bank is 16.21 pF (15.13 pF times 15 over 14) with cpar of 1.05 pF. integ1 and the zero are those of attempt 2 of doc/notes/ripple.md. `signoff sim signoff/hoyladder.toml noise --corner CORNER --samples 0 -j 1`, schematic with the extracted integ2:

| corner | edge, 20 MHz (dBc) | edge, 5 MHz (dBc) | 1 MHz full scale, 5 MHz range (dBc) | dr_20m (dB) | dr_5m (dB) |
|---|---|---|---|---|---|
| ff_cold | -41.56 | -40.36 | -39.34 | 59.27 | 62.96 |
| ss_cold | -42.27 | -41.45 | -39.05 | 59.22 | 62.88 |

The power bench gives 4.376 mW at tt, 0.202 mW above the circuit after attempt 1 (`signoff sim signoff/hoyladder.toml power --corner tt --samples 0 -j 1`). The passband gain at tt is -0.60 dB against -0.43 dB after attempt 1, because of the strong own copy. The figures of the final circuit, which also has attempt 3 of doc/notes/ripple.md, are given below.

## The circuit after attempt 3

With attempt 3 of doc/notes/ripple.md (the zero that follows the delays) as well, `signoff sim signoff/hoyladder.toml noise --corner CORNER --samples 0 -j 1`, schematic with the extracted integ2, before itov's output stage of doc/notes/itov.md was merged (the cells of commit 0c59deb on its branch):

| corner | edge, 20 MHz (dBc) | edge, 5 MHz (dBc) | 1 MHz full scale, 20 MHz (dBc) | 1 MHz full scale, 5 MHz (dBc) | dr_20m (dB) | dr_5m (dB) |
|---|---|---|---|---|---|---|
| tt | -53.66 | -48.76 | -43.16 | -41.70 | 58.01 | 62.18 |
| ss_hot | -46.05 | -46.65 | -42.92 | -40.02 | 56.95 | 61.34 |
| ff_cold | -41.47 | -40.38 | -42.44 | -39.30 | 59.26 | 62.96 |
| ss_cold | -42.22 | -41.49 | -42.70 | -39.01 | 59.20 | 62.88 |

The aim of -40 dBc for the edge tone is met at every corner in both ranges, with 0.38 dB to spare at ff_cold in the 5 MHz range. The full-scale 1 MHz tone of the 5 MHz range still reads -39.0 and -39.3 dBc at the cold corners; it is no row and no aim here, and it is printed by the noise bench. The rows of this circuit are in doc/notes/ripple.md.
