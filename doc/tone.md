# Tone spectra through the ladder model

A full-scale tone through the whole filter needs a long record for a spectrum with harmonics and a noise floor, and CI cannot simulate one on transistors. hoyladder/tone.py therefore runs the ladder model of hoyladder/model.py in the time domain. Every small-signal term of model.Ladder is kept, as fitted by `block_ladder` at the same corner and code, and the static transfer of every output copy, of every node B and of vtoi is replaced by a curve measured in a DC sweep of its block.

## Static transfers

benches/model_dc.inc holds the blocks of benches/model_blocks.inc in the same loads. VINT is held by a voltage source at the level of an operating point of the same deck without it (1.6705 V at tt), because a swept current into one block alone would otherwise move VINT and every copy with it. The sweeps run in one deck:

| sweep | source | range | step | curves |
|---|---|---|---|---|
| vd | differential input of vtoi | -0.75 to 0.75 V | 5 mV | vtoi's current into A1 |
| ia1 | current into A1 | -150 to 150 uA | 1 uA | B1, integ1's copy into A2 |
| ix | current into integ2's servo node | -250 to 250 uA | 2 uA | B2, the current into A2, integ2's copies into B1 and A3 |
| ia3 | current into A3 | -250 to 250 uA | 2 uA | B3, integ3's copies into B2 and S |

integ2 has no termination, so its servo holds it at DC. The servo's current into its node settles at minus ix, so the sweep drives the copy into A3 to about minus ix, and a probe on the replica that feeds A2 gives the current that holds B2. Every copy's current must rise or fall throughout its sweep. The current that holds a node B may turn, as integ2's does, because its cancellation gain is close to one. itov is taken as linear.

Each curve is kept as its departure from its tangent at the quiescent point. The model keeps the small-signal slope and adds the departure, so that with no curves it is exactly model.Ladder. A point of a tone that leaves a measured sweep is an error.

## Time-domain model

Node A, node B, the bank's series resistance, each copy's delay, vtoi's pole and itov's closed loop are written as node equations M x' = A x + b(t) + R(x), with R the measured departures. The equations are integrated with BDF2 at a fixed step of 64 samples per period of the target cutoff (1.28 GHz in the 20 MHz range, 320 MHz in the 5 MHz range), as ngspice's gear method would. BDF2 damps the far modes that the fitted gate-drain terms give the node pair, where the trapezoidal rule would let them ring at half the sample rate. Each step is solved with chord iterations on the linear part, then with Newton's method if they stall.

The record holds 2^16 samples after 4096 samples of settling from rest. The tone is moved to the nearest odd number of periods in the record (0.9961 MHz and 16.9727 MHz in the 20 MHz range). The spectrum uses a four-term Blackman-Harris window, with each tone summed over 4 bins either side. The noise floor is the mean density between the tone and its harmonics up to the stopband edge (60 MHz and 15 MHz).

Output noise is added to the record as a Gaussian sequence with a fixed seed (1) and a given one-sided density, which can be a function of frequency. Until the model's own noise spectrum is available, the density is white, 56 nV/sqrt(Hz) by default (`TONE_DENSITY_NV`). That is the 435 uV of white noise above 1 MHz of the revised filter in doc/notes/noise.md (ss_hot, 20 MHz range) spread evenly over 1 to 60 MHz, so it sets the floor's level only roughly. With this seed the floor is read 3 % below the density given in the 20 MHz range, which is within the spread of the estimate over about 3000 bins (scratch runs of the same noise on a pure tone read 1.3 % below to 0.6 % above with seeds 2 to 5).

## Use

| command | what it does |
|---|---|
| `make tone` | runs `signoff sim benches/tone.toml tone --corner $(TONE_CORNER) --samples 0 -j 1` (tt by default), prints the figures and writes build/tone_spectrum.png |
| `make tone-plot` | the same, then copies the plot to doc/tone_spectrum.png |

benches/tone.toml includes signoff/hoyladder.toml, so the bench runs with the extracted integ2. At its corner the bench runs the DC sweeps once, then in each range finds the trim code as a die is trimmed (27 C and 3.3 V at the corner's process), fits the ladder from the block runs at that code and runs a full-scale tone (0.5 V peak of INP - INN) at 1 MHz and at 0.93 of the ripple edge. `make tone` is not part of `make test`.

## Results

`make tone` on 2026-12-23 at tt, commit 1c07b7b, schematic with the extracted integ2, took 114 s on one core. Every figure is from the model. The trim code was 15 in both ranges.

| range | tone | gain, model | small-signal gain | THD, model | H2 | H3 | H4 to H7 | noise floor, model |
|---|---|---|---|---|---|---|---|---|
| 20 MHz | 0.9961 MHz | -0.499 dB | -0.466 dB | -50.61 dBc | -51.8 dBc | -56.8 dBc | -80.3 dBc or lower | 54.2 nV/sqrt(Hz) |
| 20 MHz | 16.9727 MHz | -0.349 dB | -0.332 dB | -46.23 dBc | -48.5 dBc | -50.1 dBc | -81.4 dBc or lower | 54.8 nV/sqrt(Hz) |
| 5 MHz | 1.0010 MHz | -0.841 dB | -0.820 dB | -49.39 dBc | -51.5 dBc | -53.6 dBc | -78.5 dBc or lower | 55.0 nV/sqrt(Hz) |
| 5 MHz | 4.2529 MHz | -0.575 dB | -0.551 dB | -46.45 dBc | -48.6 dBc | -50.6 dBc | -86.1 dBc or lower | 54.8 nV/sqrt(Hz) |

The THD without the added noise differed by under 0.1 dB. The noise to the stopband edge was 419 uV rms in the 20 MHz range and 213 uV in the 5 MHz range, 58.0 and 63.6 dB below the tone. In a linear run of the same fitted ladder the fixed step gave -0.018 dB of gain error at the 20 MHz range's edge tone against model.Ladder's response (scratch run, schematic, code 15).

The DC sweeps agree with the small-signal fit at the quiescent point. vtoi's slope, every copy's transconductance and the slopes at B1 and B3 matched the fitted values to all printed digits (for example 0.7748 mS for integ1's copy into A2 and -396.95 uA/V at B1). At B2 the current into A2 stayed between 0.11 and 0.54 uA over the sweep, so node B2 holds no static load of its own (0.13 uA/V against -0.71 uA/V fitted).

![Spectra of the full-scale tones at 0.93 of the ripple edge, model, tt](tone_spectrum.png)

The first `make tone` failed with "the time step did not converge", because the convergence test scaled itov's slope state in volts instead of volts per second. The figures above are from the run after that repair.

## Comparison with the transistors

| tone | model | transistors | run of the transistors' figure |
|---|---|---|---|
| full scale at 0.93 of the ripple edge, 20 MHz range | -46.23 dBc | -36.8 dBc | noise bench of the whole `signoff run` of 2026-12-23, tt, schematic with the extracted integ2 |
| full scale at 0.93 of the ripple edge, 5 MHz range | -46.45 dBc | -35.3 dBc | the same |
| 1 MHz, 20 MHz range | -50.61 dBc at full scale | about -50 dBc at half scale | thd bench of the same run |

The model gives 9.4 dB and 11.2 dB less distortion at the band edge than the transistors. The model's full-scale THD rises by 4.4 dB from 1 MHz to the edge in the 20 MHz range and by 2.9 dB in the 5 MHz range. No full-scale 1 MHz figure of the transistors was compared here. If their distortion at 1 MHz grows with amplitude as a second or third harmonic does (6 or 12 dB for twice the amplitude), their full-scale 1 MHz tone lies between about -44 and -38 dBc, against the model's -50.6 dBc. The model then misses distortion at low frequency as well, and by about as much as at the edge, which points at a static term more than at a term that grows with frequency.

The model lacks three mechanisms, none of which is separated yet.

- The A path. Node A and the inverter are linear in the model, and their static nonlinearity enters only through node B's curve, as a function of v_B along the DC relation between the current into A and B. At the band edge most of the current into A charges the bank, so the A sides swing to 2.5 to 3 times their quiescent current while B swings less than at DC. A scratch sweep of the current into A1 and A3 with B1 and B3 held at their quiescent levels (schematic, tt, a variant of benches/model_dc.inc that is not kept) gave the inverter's current 0.9 % below its tangent at 100 uA into A1 and 1.5 % below at 150 uA, and 0.5 % and 0.8 % below at A3. That is of the order of the copies' own departures, so this term must be added to the model (a held-B sweep gives the inverter and the A pair, a held-A sweep the B diode and the feedback pair).
- Nonlinear capacitances. The gate and junction capacitances at A and B and at the copies' gates vary with their voltages, and static curves cannot hold them. Their currents grow with frequency, so they would matter most at the edge.
- itov. Its amplifier drives 0.5 V peak into the ADC's 1 pF with a loop gain that falls toward the band edge, and the model keeps it linear.

Offsets are also left out, because each curve is taken about its own block's quiescent point.
