# Integrator core and copies

## Operating point

Every integrator device is one of two unit fingers, and every ratio is a finger count. The b unit (NMOS 1.75 um by 1.2 um, PMOS 4.2 um by 0.8 um) is used by every device whose gate sits on node B: the B diode pair, the feedback pair and the output copies. The a unit (NMOS 1.2 um by 0.6 um, PMOS 4.6 um by 0.45 um) is used by the node A diode pair and the A-to-B inverter, whose gates sit on node A and must stay short for the node-A pole. The rail's replica branch and the bias core's reference device are b units, so the copies that set each integrator's gain follow the bias cell's constant-gm reference.

| quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| b unit current | 4.0 uA | 4.1 uA | 4.0 uA | 3.9 uA |
| b unit gm/ID (NMOS) | 8.0 | 6.9 | 9.2 | 9.7 |
| gm of one b unit pair | 64.8 uS | 56.5 uS | 72.7 uS | 75.7 uS |
| a unit current | 8.1 uA | 7.1 uA | 8.5 uA | 9.9 uA |
| VINT | 1.67 V | 1.71 V | 1.84 V | 1.62 V |
| ladder current | 638 uA | 603 uA | 651 uA | 701 uA |

Figures from benches/blocks/ladder_t.sp, schematic. The b unit at gm/ID 8 stays linear to about 3 times its quiescent current: in benches/blocks/integ_range.sp a ten-finger copy keeps its chord gm within 3.5 % up to 3 I0 at every corner, and its weaker device falls to 10 % of I0 at 3.1 I0. The a unit pair falls to 10 % at 2.9 I0 (positive) and 2.8 to 3.5 I0 (negative), and the A-to-B mirror is still within 1.9 % at 4 I0.

## Node scaling

The B diode and feedback pairs only hold node B and cancel its conductance, so they are one or two b units, while the copies carry the ladder's currents. The integrator's gain is set by the copies, so C = g Gm / wc uses the gm of the copy whose current is the integrator's own scale. Full scale is 90 uA peak of Is into A1 and 90 uA peak at S. Node B of integ1 works at the scale of Is, integ2 at twice it and integ3 at 1.8 times it, which sets every copy ratio below. Each copy runs at about 2.2 times its quiescent current at full scale, and each A side at about 2.5 times (D1).

| integrator | A side (a units) | B diode, feedback (b units) | copies (b units) | C at code 16 |
|---|---|---|---|---|
| integ1 | 5 (40.5 uA) | 1, 1 (B diode 1.27 times longer) | own 6 (24 uA), to integ2 12 (48 uA) | 6.86 pF |
| integ2 | 6 (48.7 uA) | 2, 2 (1.13 times longer) | to integ1 10 (40 uA), to integ3 18 (72 uA) | 11.23 pF |
| integ3 | 8 (64.9 uA) | 1, 1 (1.35 times longer) | own 9 (36 uA), to integ2 10 (40 uA), to S 10 (40 uA) | 10.29 pF |

Currents at tt. The reference copies are integ1's own copy (0.389 mS), integ2's copy into integ1 (0.648 mS, at half its scale) and integ3's copy to S (0.648 mS, carrying twice x3). The ladder then asks integ2 for a unity-gain frequency of 16.5 MHz from A2 to its copy into integ3 A (20 MHz range, code 16).

At full scale with a 17 MHz tone at tt (benches/blocks/ladder_fs.sp, 90 uA peak into A1, code 16), the largest excursions are 2.5 I0 in integ3's A side and 2.2 I0 in integ2's copy into integ3, and no device falls below 15 % of its quiescent current. The A nodes swing from 0.67 to 1.05 V around 0.86 V. The tone comes out at S 0.28 dB under its small-signal level with a THD of -37.7 dBc, and a 1 MHz full-scale tone gives -42.6 dBc, so the whole filter's half-scale 1 MHz row keeps about 8 dB of margin on the ladder's part.

## VINT balance

vtoi drives A1 from VDDA and itov takes the current at S back to VDDA, so the PMOS half of integ1's A pair and of integ3's output copy change the current drawn from VINT by half the signal, where every other signal current inside the ladder leaves it unchanged. At the band edge the two no longer cancel, and at full scale VINT carried 5.8 mV at the tone at ff_cold, which raised the edge tone's second harmonic by 7 dB. XMBAL in each of integ1 and integ3 is the NMOS half of that pair or copy with its drain on VINT, and draws the same signal current. It costs 41 and 40 uA at tt (doc/notes/linearity.md).

## Cancellation gain

T is computed in benches/blocks/ladder_t.sp from every conductance at A and B, including the drains of the copies that land there. Its effect on the response is the loss (1 - T) gB over the reference copy's gm, which the deck prints as loss_pct. Because gB is only 10 to 17 % of that gm, a 1 % error of T moves the response 6 to 10 times less than in the first circuit.

| corner | integ1 | integ2 | integ3 |
|---|---|---|---|
| tt | 0.986 | 0.994 | 0.994 |
| ss_hot | 0.985 | 0.993 | 0.999 |
| ss_cold | 1.002 | 1.004 | 1.009 |
| ff_cold | 0.979 | 0.992 | 0.975 |

Over 12 mismatch seeds at tt (the same deck with the kit's mismatch models) T spreads with a sigma of 2.6, 1.8 and 1.9 %, which is a loss spread of 0.44, 0.18 and 0.21 %. The stab bench first printed T from the core's devices alone and read 1.03 to 1.11, because the copies' drain conductances at B that the B diode is sized to cover were left out. It now uses this deck's formula for integ1 and integ3 (with the drawn integ2's copies counted as schematic copies of the same finger count), and benches/integ2.sp gives the drawn integ2's loss from its DC gain.

## Node-A pole and series zero

The a unit at gm/ID 8 puts the node-A pole (A to B with B held, benches/blocks/integ_range.sp) at 0.78 GHz at tt, 0.65 GHz at ss_hot, 0.94 GHz at ss_cold and 1.01 GHz at ff_cold. Each bank has an rppd of tau / c in series with its 20 MHz part. tau is 0.2 ns in the drawn integ2 and 0.36 ns in integ1 and integ3, where it also covers the copies' delays and the node-A poles of integ2 and integ3 (doc/notes/ripple.md). Only the sum of the two matters, and 0.36 ns is the best fixed value over the corners. The range copies connect ahead of it, so in the 5 MHz range the zero is diluted by the added capacitance and the RANGE switch supplies the rest.

## Results

| figure | value | run |
|---|---|---|
| ripple, trimmed, four corners | 1.01 to 1.08 dB (20 MHz), 1.02 to 1.08 dB (5 MHz) | signoff sim ac |
| ripple, 8 samples at tt | worst 1.11 dB (20 MHz), 1.08 dB (5 MHz) | signoff sim ac --samples 8 |
| cutoff after trim, four corners | at most 1.65 % (20 MHz), 0.91 % (5 MHz) | signoff sim trim |
| cutoff after trim, 8 samples at tt | worst 3.02 % (20 MHz), 2.95 % (5 MHz) | signoff sim trim --samples 8 |
| untrimmed cutoff | -18.9 to +18.1 % over corners, sigma 4.1 % over 8 samples at tt | signoff sim trim |
| span | 34.1 % (20 MHz), 35.7 % (5 MHz) at worst | signoff sim trim |
| ladder noise at OUT through 5.56 kOhm, ss_hot, 20 MHz, code 5 | 321 uV rms (white 292, flicker 133) | benches/blocks/ladder_noise.sp |
| the same, 5 MHz range to 15 MHz | 192 uV rms (white 147, flicker 124) | benches/blocks/ladder_noise.sp |
| ladder's share of the whole filter's noise, ss_hot, 20 MHz, code 8 | 720 uV at OUT through 11.1 kOhm, about 361 uV through 5.56 kOhm (flicker 155) | noise_table design aid |
| whole filter, ss_hot, 20 MHz | 1020 uV, 50.8 dB with the first vtoi and Rf | noise_table design aid |
| OUT at rest, 8 samples at tt | 0.754 to 0.919 V, sigma 58 mV through 11.1 kOhm | signoff sim startup --samples 8 |
| offset current at S, 12 seeds at tt | sigma 3.3 uA (first circuit 5.6 uA) | benches/blocks/ladder_t.sp with mismatch models |

Every figure is schematic, with the kit's junction areas and estimated wire loads. The whole-filter runs still had the first vtoi (45 uA full scale) and an 11.1 kOhm Rf.

## Design notes

The first ladder at tt had a passband gain of -2.3 dB and a drooping band edge, because the drain conductances at node B added to the B diode's and left T about 8 % low. The B diode now covers them by being weaker than the feedback pair.

The copies were first drawn with one finger per few microns of width, so a copy of ratio 1.15 had wider fingers than the core. In this kit the drain current follows finger width as well as total width, and the ratios came out wrong. Every ratio is now a finger count of one unit.

The first circuit was measured before any change (schematic, ss_hot unless named). Its cores ran 42 uA a branch at gm/ID 10.6 (12.7 at tt), its node-A pole was at 0.51 GHz (0.58 GHz at tt), and a copy stayed above 10 % of I0 up to +4.0 and -3.1 I0. In benches/blocks/ladder_noise.sp at code 16 and 45 uA full scale, the ladder gave 635 uV rms at OUT through 5.56 kOhm (white 529, flicker 350), from integ2 408, integ3 391 and integ1 287 uV. Its output copy and the four core pairs of integ2 led, each 110 to 150 uV, and the 0.45 um NMOS made nearly all of the flicker part.

The levers were then taken together, because the b unit needs its own length and every ratio changes with it. Against that table, the revised ladder gives 321 uV at twice the full scale and the same current. The gain comes from node B scaling (the B diode and feedback pairs are 10 to 17 % of the reference copy's gm, and integ2 and integ3 run at about twice the input scale, which divides their own noise by the same factor at S), a copy ratio of 2.2 instead of about 1, gm/ID 8 instead of 11.6, and gates of 1.2 um on the NMOS at node B and 0.6 um on the NMOS at node A, which cut the flicker part to 133 uV.

The B diode was first set with narrower fingers, as in the first circuit. T then moved from 0.92 at ff_cold to 1.02 at ss_hot, because the narrow fingers' current density drifted by 11 % against the full-width feedback pair. The B diode is now the full-width b unit made longer, whose density drifts the other way and partly cancels the drift of the drain conductances, so T stays within 0.975 to 1.009 over the corners.

Without the series zero the ladder's own ripple was 1.40 dB at tt (benches/blocks/ladder_resp.sp). A tau of 0.1, 0.2 and 0.3 ns gave 1.17, 1.02 and 1.18 dB, and 0.2 ns holds 1.02 to 1.05 dB at every corner in both ranges at code 16.

The fixed capacitance was first split half to VINT and half to VSSA. The whole filter's rejection at 1 MHz in the 5 MHz range then fell to 30.9 dB at ss_hot, and the ladder alone passed 1.39 uA per volt of VDDA to S there (a 1 MHz supply run of the ladder, not kept as a bench). The best split depends on the trimmed code, since the trim units go to VSSA: at code 5 it was 0.35 c to VINT at every corner, and at the codes that trim chooses (8 at ss_hot, 15 at tt, 24 at the cold corners) 0.44 c was the best compromise. The whole filter now gives 33.1 dB (5 MHz) and 37.6 dB (20 MHz) at its worst corners.

At ss_hot the a unit carries 13 % less current than at tt against the same full scale, so integ1's A side reaches about 2.9 I0 there, the edge of its range. One more a unit finger in each A side was added for this and costs 49 uA.
