# Ladder model

hoyladder/model.py builds the filter's response from block parameters; the model bench (`python3 -m hoyladder.benches model`, a command bench of signoff/hoyladder.toml) measures them. At its corner the bench finds each range's trim code as a die is trimmed (27 C and 3.3 V at the corner's process), runs the whole filter at the corner and code (dec 50 from 10 kHz to 200 MHz), runs the blocks at the same corner and code, fits the model and prints model.fc_err_20m_pct and model.fc_err_5m_pct, with the model's passband gain, ripple and attenuation beside the transistors'.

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

The bench's own run at tt (`signoff sim signoff/hoyladder.toml model --corner tt --samples 0 -j 1`) printed 0.0095 % and 0.384 % and took 70 s. The model's passband gain lies within 0.015 dB of the transistors'. Its ripple differs by up to 0.14 dB (ss_cold, 20 MHz range: 1.163 dB against 1.025 dB, model higher) and its attenuation at three times the cutoff by up to 1.7 dB (ss_hot, model higher): both depend on what happens between the cutoff and 200 MHz, where the single-pole and single-delay terms are coarsest. The 5 MHz range is a little further off because its bank reaches three more copies through the top-plate switch, whose resistance the single series time constant only approximates.

## The fault that moves the model

tests/faults/integ1_own_copy.patch gives integ1's own copy, the source termination, five fingers instead of six. In a scratch run of the patched copy at ss_hot the transistors' 20 MHz ripple rose from 1.255 to 1.615 dB (ripple_20m is missed, 1.5 dB), and the model's from 1.335 to 1.725 dB, its passband gain from -0.47 to +0.29 dB; model_fc_20m stayed met (0.15 %), as a model that follows its block runs should. It is the [[fault]] integ1_own_copy of signoff/hoyladder.toml, caught by spec:ripple_20m.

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
