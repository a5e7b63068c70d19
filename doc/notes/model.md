# Ladder model

hoyladder/model.py builds the filter's response from block parameters; the model bench (`python3 -m hoyladder.benches model`, a command bench of signoff/hoyladder.toml) measures them. At its corner the bench finds each range's trim code as a die is trimmed (27 C and 3.3 V at the corner's process), runs the whole filter at the corner and code (dec 50 from 10 kHz to 200 MHz), runs the blocks at the same corner and code, fits the model and prints model.fc_err_20m_pct and model.fc_err_5m_pct, with the model's passband gain, ripple and attenuation beside the transistors'. It then runs the blocks' noise and prints the model's output noise and dynamic range (model.onoise_20m_uv, model.onoise_5m_uv, model.dr_20m_db and model.dr_5m_db) with their split by source.

## Block runs

benches/model_blocks.inc holds vtoi, integ1, integ2 and integ3 and itov apart, each with the loads that the filter puts on its ports: a replica of the copy that drives a node, a replica of the A pair or of a B diode that a copy drives, the filter's wire loads, the real vtoi on A1 and the real itov with the ADC's 1 pF on S. The replicas run from a quiet copy of VINT. integ2 alone has no termination, so a servo far below the band holds its copy into A3 at zero. Every operating point lies within 1 mV of the whole filter's at tt (VINT 1.6705 V against 1.6705 V, the B nodes within 0.7 mV; scratch comparison of the two operating points, schematic with the extracted integ2).

Eight AC runs in one deck inject a unit current at A and at B of each integrator, a unit differential voltage at vtoi's input and a unit current into S. For each integrator the two injection runs give the two-node admittances at every frequency from i_A = Y_A v_A + Gm v_B and i_B = gm_ab v_A + Y_B v_B. The fit takes G_A, Gm, gm_ab and the conductance at B at 10 kHz, and the capacitances, the bank's series time constant, the copies' delays and itov's closed-loop terms as medians over the band from a twentieth of the cutoff to the stopband edge.

## Design failures of the model

The first fit took the capacitances over the whole sweep to 1 GHz and gave -1.6 % in the 20 MHz range at tt. With the admittances used as measured at each frequency (no fit), the cutoff was still -0.91 % off and the passband gain 0.25 dB low. Two causes were found in turn.

- VINT. A unit current injected into one block alone moved VINT, and every copy's PMOS with it, so a copy seemed to depend on its own node A: integ1's copy gave 0.769 mS per volt of B1 with the current at A1 and 0.757 mS with it at B1. In the whole filter the push-pull copies leave VINT still: a 1 F capacitor on VINT in a deck that joins the blocks as the filter does moved the cutoff from 19.987 to 20.000 MHz (0.07 %) and the gain by under 0.001 dB. The block runs therefore hold VINT stiff in AC (1 F in the deck), and the measured admittances then gave +0.14 % of cutoff and -0.009 dB of gain against the whole filter (tt, 20 MHz range, code 15).
- The copies' delay. With each copy taken as a real transconductance the model was again 1.7 % low. The copies' currents lag their node B by 0.12 to 0.17 ns (0.85 to 1.22 degrees at 20 MHz, tt), the excess phase of their 1.2 um channels, and five copies lie in the ladder's loops. Each copy is now g_j / (1 + s tau_j) with its own delay, and the gate-drain feedthrough of the inverter and of the feedback pair (18 and 12 fF in integ1) is a term of its own.

## Agreement

Scratch runs of the block deck against the whole filter's responses of the whole `signoff run` of 2026-12-23 (same codes), schematic with the extracted integ2, after both repairs:

| corner | 20 MHz range | 5 MHz range |
|---|---|---|
| tt | +0.01 % | -0.38 % |
| ss_hot | -0.21 % | -0.78 % |
| ff_cold | +0.28 % | +0.11 % |
| ss_cold | +0.32 % | +0.08 % |

The bench's own run at tt (`signoff sim signoff/hoyladder.toml model --corner tt --samples 0 -j 1`) printed 0.0095 % and 0.384 % and took 70 s before the noise runs were added. The `.ci/run` of 2026-12-23 at commit 5ac4ab5 gave the figures of this table at all four corners (model_fc_20m 0.0095 to 0.32 %, model_fc_5m 0.083 to 0.78 %), with the bench at 7.8 CPU minutes over the four corners. The model's passband gain lies within 0.015 dB of the transistors'. Its ripple differs by up to 0.14 dB (ss_cold, 20 MHz range: 1.163 dB against 1.025 dB, model higher) and its attenuation at three times the cutoff by up to 1.7 dB (ss_hot, model higher): both depend on what happens between the cutoff and 200 MHz, where the single-pole and single-delay terms are coarsest. The 5 MHz range is a little further off because its bank reaches three more copies through the top-plate switch, whose resistance the single series time constant only approximates.

## Noise

Four .noise runs of the block deck at the bench's corner and codes give the model its noise in each range, swept at 20 points a decade from 1 kHz to 1.4 times the top of the band. Each integrator's noise is taken as an equivalent current density at its node B (`noise v(bN) ibN`, whose input-referred density is exactly the current at B that gives the node's noise), and itov's as a voltage density at OUT. `Ladder.noise_transfers` gives the transfer from a current at each node B to OUT by the same substitution as the response, and the output spectrum is the sum of each density times its squared transfer. It is integrated from 1 kHz to 60 MHz in the 20 MHz range and to 15 MHz in the 5 MHz range, and the dynamic range is the full-scale sine at OUT (0.5 V peak) over that rms.

| source | run | noise that it holds |
|---|---|---|
| b1 | `noise v(b1) ib1` | integ1's core, own copy and bank, vtoi with its bias current (seen at A1), integ2's copy into B1 |
| b2 | `noise v(b2) ib2` | integ2's core and bank, integ1's copy into A2, integ3's copy into B2 |
| b3 | `noise v(b3) ib3` | integ3's core, own copy and bank, integ2's copy into A3 |
| out | `noise v(outq) isq` | a second itov with its bias cell, VN, and integ3's output copy |

Every copy that drives a block in the deck is a replica from the quiet reference, so each copy's own device noise is counted once, in the run of the block that it drives, and a copy's noise current into its load replica does not reach the node that its own block's run observes. vtoi has no density of its own and is counted in b1. The deck's real itov is not used for noise, because integ3's real output copy carries the noise of node B3 into S, which b3 already counts. The second itov (benches/model_noise.inc, added to the deck for the noise runs only, so that the AC runs and their fit are unchanged) takes a replica of the output copy on S, its own bias cell and the rail's VN. At tt its OUT sits at 0.824 V against the real itov's 0.827 V, because the replica's net current differs by about 0.5 uA, and the rest of the noise deck's operating point matches the AC deck's within 1 nV (scratch operating points of both decks).

The model leaves out the noise of VINT, which the 1 F holds still. That is the rail's own noise on VINT and the bias noise that reaches VINT through the rail's reference. In the whole filter's split at ss_hot in the 20 MHz range (doc/notes/noise.md) the rail gives 79 uV and the bias 51 uV of 496 uV. Together they are 3.6 % of the noise power, or at most 9 uV and 0.16 dB of dynamic range, and less than that is missing because the runs hold VN and the bias currents of vtoi and itov. In the 5 MHz range VINT weighs more, because half of each bank's fixed part returns to VINT and the longer integration weighs that path more.

The table sets the model bench beside the transistors' noise bench, both at the benches' own trim codes (15 in both ranges at tt, 8 and 9 at ss_hot). The model figures come from `signoff sim signoff/hoyladder.toml model --corner tt --samples 0 -j 1 --out build/model_tt` and the same with `--corner ss_hot`, from block runs of the schematic blocks with the extracted integ2. The transistor figures are dr_20m and dr_5m of a whole `signoff run signoff/hoyladder.toml` of 2026-12-23 made before the model bench existed, schematic with the extracted integ2 (its dynamic range figures match attempt 2 of doc/notes/noise.md). That run's noise logs were not kept, so the transistors' output noise is computed here from the dynamic range, except for the 496 uV of the split.

| corner | range | model noise | model dr | transistor noise | transistor dr | model minus transistors |
|---|---|---|---|---|---|---|
| tt | 20 MHz | 442.0 uV | 58.06 dB | 439.0 uV | 58.12 dB | -0.06 dB |
| tt | 5 MHz | 276.7 uV | 62.13 dB | 275.1 uV | 62.18 dB | -0.05 dB |
| ss_hot | 20 MHz | 498.5 uV | 57.02 dB | 496 uV | 57.06 dB | -0.04 dB |
| ss_hot | 5 MHz | 303.2 uV | 61.33 dB | 305.6 uV | 61.27 dB | +0.07 dB |

The model's split in uV rms at OUT, from the same runs:

| source | tt, 20 MHz | tt, 5 MHz | ss_hot, 20 MHz | ss_hot, 5 MHz |
|---|---|---|---|---|
| b1 | 295.1 | 197.8 | 325.5 | 211.2 |
| out | 234.1 | 135.1 | 271.8 | 155.4 |
| b2 | 164.5 | 96.8 | 187.7 | 106.8 |
| b3 | 162.7 | 99.2 | 183.1 | 108.5 |
| all | 442.0 | 276.7 | 498.5 | 303.2 |

The model agrees within 0.07 dB. In the 20 MHz range it lies 0.5 to 0.7 % above the transistors although it leaves VINT out. Its ripple there is higher (1.221 against 1.117 dB at tt, 1.335 against 1.255 dB at ss_hot), so its transfer near the band edge, where much of the white noise lies, is probably slightly too large, which would outweigh the missing VINT noise. In the 5 MHz range, where the ripple agrees within 0.03 dB, the model lies 0.6 % above at tt and 0.8 % below at ss_hot. Differences of this size lie within what the missing VINT noise (up to 1.8 % of the rms) and the model's single-pole terms above the cutoff can give, and these runs do not separate the two. The b1 line at ss_hot (325.5 uV) compares with the transistors' vtoi and integ1 lines (253 and 199 uV, 322 uV in power), which it holds less integ1's copy into A2 and with integ2's copy into B1. The other lines mix parts of two blocks of the transistors' split and cannot be compared alone.

The noise deck's operating point prints about 128 warnings that the voltage across the bank's series resistor XRZ in integ1 and integ3 is greater than its vmax, which the AC deck does not print. The two decks' operating points agree within 1 nV, so the warnings were not followed further. The noise runs take 8 to 9 s in each range. The bench took 85 to 98 s at tt over three runs, against 70 s without them, and 93 s at ss_hot.

## The faults that move the model

tests/faults/integ1_own_copy.patch gives integ1's own copy, the source termination, five fingers instead of six. On the first circuit, in a scratch run of the patched copy at ss_hot, the transistors' 20 MHz ripple rose from 1.255 to 1.615 dB (ripple_20m is missed, 1.5 dB), and the model's from 1.335 to 1.725 dB, its passband gain from -0.47 to +0.29 dB; model_fc_20m stayed met (0.15 %), as a model that follows its block runs should. The ripple work of doc/notes/ripple.md lowered the 20 MHz ripple to 1.01 to 1.05 dB, and the same slip no longer fails a row. Scratch runs of the patched copy on the circuit after attempt 3 of ripple, schematic with the extracted integ2: `signoff sim signoff/hoyladder.toml ac --corner ss_hot --samples 0 -j 1` gives 1.339 dB (20 MHz) and 1.335 dB (5 MHz); `... ac --corner tt --samples 8 -j 1` gives 1.363 dB nominal, and 1.296 to 1.502 dB over the 8 mismatch samples, so ripple_20m_mm is missed by 0.002 dB in sample 7 alone; the model bench at tt reads the model's ripple at 1.516 dB against the transistors' 1.363 dB and its gain at +0.156 dB. The [[fault]] integ1_own_copy of signoff/hoyladder.toml still names spec:ripple_20m, fails its check, and stands in signoff/pending as a listed miss. A catch by 0.002 dB in one mismatch sample is not taken as its check.

tests/faults/integ3_own_copy.patch is the slip that attempt 2 and 3 of doc/notes/linearity.md invited: node B of integ3 scaled 1.5 times while its own copy, the load termination, keeps the nine fingers of the unscaled node. In scratch runs of the patched copy, the ac bench at ss_hot gives 1.894 dB (20 MHz, ripple_20m missed) and 1.841 dB (5 MHz), and the model bench at tt moves the model's 20 MHz ripple from 1.170 to 2.079 dB, its passband gain from -0.590 to +1.168 dB and its output noise from 430 to 477 uV, while model_fc_20m stays met (0.010 %). It is the [[fault]] integ3_own_copy, caught by spec:ripple_20m.

## Mismatch

`make model-mismatch` (benches/model_mismatch.toml, hoyladder/spread.py) runs the model's block runs in the kit's 8 fixed-seed mismatch samples at one corner (MODEL_CORNER, tt by default) at code 16 and prints, for each sample, the fitted model's cutoff and ripple, each integrator's T and the ratio of the two measured copies of integ2 and of integ3. A sample's block runs draw their own mismatch, which is not the draw of the same sample in the whole filter's runs, so only the spreads compare.

Run of 2026-12-23, `make model-mismatch CROSSING_JOBS=3` at tt, model from schematic block runs with the extracted integ2, 1.2 minutes:

| figure | 20 MHz range | 5 MHz range |
|---|---|---|
| model ripple at code 16 (dB), 8 samples | 1.161 to 1.219, sigma 0.021 | 1.011 to 1.048, sigma 0.012 |
| transistors' ripple_20m_mm / ripple_5m_mm (dB), 8 samples trimmed, whole run | 1.062 to 1.226 | 1.010 to 1.070 |
| model cutoff at code 16 (MHz), 8 samples | 18.76 to 19.95, sigma 0.39 | 4.72 to 5.02, sigma 0.10 |
| integ2 copy ratio to3 / to1 | 1.792 to 1.808, sigma 0.0057 | same runs |
| integ3 copy ratio out / to2 | 0.991 to 1.017, sigma 0.0072 | same runs |
| T of integ1 / integ2 / integ3, sigma | 0.053 / 0.016 / 0.045 | same runs |

The model's ripple spread lies inside the transistors' and is narrower, since the model's samples are untrimmed and at one code and its parameters are taken at 10 kHz and over the band only. The spread of T of integ1 and integ3 is wider than the stab bench's in the whole run (sigma 0.013 and 0.015 over its 8 samples at tt) because the model splits the conductance at B between the core and the own copy by finger count, and mismatch between the own copy and the measured copy moves that split. The conductance left at B, which sets the loss, is measured whole and does not depend on the split.
