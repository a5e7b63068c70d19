# Tone spectra through the ladder model

A full-scale tone through the whole filter needs a long record for a spectrum with harmonics and a noise floor, and CI cannot simulate one on transistors. hoyladder/tone.py therefore runs the ladder model of hoyladder/model.py in the time domain. Every small-signal term of model.Ladder is kept, as fitted by `block_ladder` at the same corner and code, and the static transfers of vtoi and of every output copy are replaced by curves measured in DC sweeps of their blocks. Each integrator's cell takes its static transfer in one of two ways. With node curves, all of the cell's nonlinearity is one curve of node B. With cell curves, each device group of the cell (the A pair, the inverter, the feedback pair, and B's diode with the own copy) has its own curve.

## Static transfers

The DC sweeps run on the deck of the small-signal block runs, benches/model_blocks.inc, whose holds stay released (1e15 Ohm) in those runs. In the sweeps VINT is held by a voltage source at the level of an operating point of the same deck without it (1.6705 V at tt), because a swept current into one block alone would otherwise move VINT and every copy with it. The sweeps run in one deck:

| sweep | source | range | step | curves |
|---|---|---|---|---|
| vd | differential input of vtoi | -0.75 to 0.75 V | 5 mV | vtoi's current into A1 |
| ia1 | current into A1 | -150 to 150 uA | 1 uA | B1, integ1's copy into A2 |
| ix | current into integ2's servo node | -250 to 250 uA | 2 uA | B2, the current into A2, integ2's copies into B1 and A3 |
| ia3 | current into A3 | -250 to 250 uA | 2 uA | B3, integ3's copies into B2 and S |
| ia1 to ia3, B held | current into A1, A2 and A3 with every B held | -150 to 150 uA (A3 -200 to 200 uA) | 2 uA | the A pair and the inverter of each cell |
| vhb1 to vhb3, A held | voltage of each B with every A held | 0.3 V either side of the quiescent level | 5 mV | the feedback pair and B's diode with the own copy |

The node levels that are held come from the same operating point. integ2 has no termination, so its servo holds it at DC. The servo's current into its node settles at minus ix, so the sweep drives the copy into A3 to about minus ix, and a probe on the replica that feeds A2 gives the current that holds B2. Every copy's current must rise or fall throughout its sweep. The current that holds a node B may turn, as integ2's does, because its cancellation gain is close to one. integ2's servo is switched off while the nodes are held, or it would drive its replica against the hold. itov is taken as linear.

Each curve is kept as its departure from its tangent at the quiescent point. The model keeps the small-signal slope and adds the departure, scaled to the fitted transconductance for a device group, so that with no curves it is exactly model.Ladder. A cell cannot take its node curve and device curves together. A point of a tone that leaves a measured sweep is an error.

## Time-domain model

Node A, node B, the bank's series resistance, each copy's delay, vtoi's pole and itov's closed loop are written as node equations M x' = A x + b(t) + R(x), with R the measured departures. The equations are integrated with BDF2 at a fixed step of 64 samples per period of the target cutoff (1.28 GHz in the 20 MHz range, 320 MHz in the 5 MHz range), as ngspice's gear method would. BDF2 damps the far modes that the fitted gate-drain terms give the node pair, where the trapezoidal rule would let them ring at half the sample rate. Each step is solved with chord iterations on the linear part, then with Newton's method if they stall.

The record holds 2^16 samples after 4096 samples of settling from rest. The tone is moved to the nearest odd number of periods in the record (0.9961 MHz and 16.9727 MHz in the 20 MHz range). The spectrum uses a four-term Blackman-Harris window, with each tone summed over 4 bins either side. The noise floor is the mean density between the tone and its harmonics up to the stopband edge (60 MHz and 15 MHz).

Output noise is added to the record as a Gaussian sequence with a fixed seed (1) and a given one-sided density, which can be a function of frequency. By default the density is the model's own output noise spectrum at the same corner and code, from the blocks' .noise runs (`benches.block_noise` and `Ladder.noise_parts`, doc/notes/model.md), held at its last value above the top of the noise sweep (1.4 times the stopband edge), where no figure is read. `TONE_DENSITY_NV` sets a white density in its place. The first runs below used a white 56 nV/sqrt(Hz), the 435 uV of white noise above 1 MHz of the revised filter in doc/notes/noise.md (ss_hot, 20 MHz range) spread evenly over 1 to 60 MHz. With seed 1 the floor of a white density is read 3 % below the density given in the 20 MHz range, which is within the spread of the estimate over about 3000 bins (scratch runs of the same noise on a pure tone read 1.3 % below to 0.6 % above with seeds 2 to 5).

## Use

| command | what it does |
|---|---|
| `make tone` | runs `signoff sim benches/tone.toml tone --corner $(TONE_CORNER) --samples 0 -j 1` (tt by default), prints the figures and writes build/tone_spectrum.png |
| `make tone-plot` | the same, then copies the plot to doc/tone_spectrum.png |

benches/tone.toml includes signoff/hoyladder.toml, so the bench runs with the extracted integ2. At its corner the bench runs the DC sweeps once, then in each range finds the trim code as a die is trimmed (27 C and 3.3 V at the corner's process), fits the ladder from the block runs at that code and runs a full-scale tone (0.5 V peak of INP - INN) at 1 MHz and at 0.93 of the ripple edge, with node curves and with cell curves. The plot shows the edge tones with cell curves. `make tone` is not part of `make test`.

## Results

`make tone TONE_DENSITY_NV=56` on 2026-12-23 at tt, commit 4191ca9, schematic with the extracted integ2, took 205 s on one core, with the white density. Every figure is from the model. The trim code was 15 in both ranges. The figures with node curves are the same as those of the first passing run (commit 1c07b7b, which had node curves only).

| range | tone | curves | gain, model | small-signal gain | THD, model | H2 | H3 | H4 to H7 | noise floor, model |
|---|---|---|---|---|---|---|---|---|---|
| 20 MHz | 0.9961 MHz | node | -0.499 dB | -0.466 dB | -50.61 dBc | -51.8 dBc | -56.8 dBc | -80.3 dBc or lower | 54.2 nV/sqrt(Hz) |
| 20 MHz | 0.9961 MHz | cell | -0.503 dB | -0.466 dB | -48.04 dBc | -48.7 dBc | -56.7 dBc | -80.5 dBc or lower | 54.2 nV/sqrt(Hz) |
| 20 MHz | 16.9727 MHz | node | -0.349 dB | -0.332 dB | -46.23 dBc | -48.5 dBc | -50.1 dBc | -81.4 dBc or lower | 54.8 nV/sqrt(Hz) |
| 20 MHz | 16.9727 MHz | cell | -0.363 dB | -0.332 dB | -49.61 dBc | -56.2 dBc | -50.7 dBc | -82.2 dBc or lower | 54.8 nV/sqrt(Hz) |
| 5 MHz | 1.0010 MHz | node | -0.841 dB | -0.820 dB | -49.39 dBc | -51.5 dBc | -53.6 dBc | -78.5 dBc or lower | 55.0 nV/sqrt(Hz) |
| 5 MHz | 1.0010 MHz | cell | -0.849 dB | -0.820 dB | -47.64 dBc | -48.6 dBc | -54.6 dBc | -77.8 dBc or lower | 55.0 nV/sqrt(Hz) |
| 5 MHz | 4.2529 MHz | node | -0.575 dB | -0.551 dB | -46.45 dBc | -48.6 dBc | -50.6 dBc | -86.1 dBc or lower | 54.8 nV/sqrt(Hz) |
| 5 MHz | 4.2529 MHz | cell | -0.588 dB | -0.551 dB | -50.74 dBc | -62.3 dBc | -51.1 dBc | -86.2 dBc or lower | 54.8 nV/sqrt(Hz) |

The THD without the added noise differed by under 0.1 dB. The noise to the stopband edge was 419 to 424 uV rms in the 20 MHz range and 212 to 213 uV in the 5 MHz range, 58.0 and 63.6 dB below the tone. In a linear run of the same fitted ladder the fixed step gave -0.018 dB of gain error at the 20 MHz range's edge tone against model.Ladder's response (scratch run, schematic, code 15).

With the model's own noise spectrum (`make tone` at tt after the merge into main, 216 s on one core, model) every THD figure stayed within 0.03 dB of the table. The floor between the tones read 51.8 to 52.5 nV/sqrt(Hz) in the 20 MHz range and 61.9 to 62.2 nV/sqrt(Hz) in the 5 MHz range, with 401 to 406 uV and 240 to 241 uV rms to the stopband edge, 58.4 and 62.5 to 62.8 dB below the tone. The floor follows the spectrum's flicker rise toward low frequency, which the white density lacked, so it reads higher in the 5 MHz range, where the band between the tones lies lower. The plot below is from this run.

The DC sweeps agree with the small-signal fit at the quiescent point. vtoi's slope, every copy's transconductance, every device group's slope and the slopes at B1 and B3 matched the fitted values to four digits (for example 0.7748 mS for integ1's copy into A2, 0.6393 mS for its inverter and -396.95 uA/V at B1). At B2 the current into A2 stayed between 0.11 and 0.54 uA over the sweep, so node B2 holds no static load of its own (0.13 uA/V against -0.71 uA/V fitted).

![Spectra of the full-scale tones at 0.93 of the ripple edge, model with cell curves and its own noise, tt](tone_spectrum.png)

The first `make tone` failed with "the time step did not converge", because the convergence test scaled itov's slope state in volts instead of volts per second. The figures above are from runs after that repair.

## Comparison with the transistors

| tone | model, node curves | model, cell curves | transistors | run of the transistors' figure |
|---|---|---|---|---|
| full scale at 0.93 of the ripple edge, 20 MHz range | -46.23 dBc | -49.61 dBc | -36.8 dBc | noise bench of the whole `signoff run` of 2026-12-23, tt, schematic with the extracted integ2 |
| full scale at 0.93 of the ripple edge, 5 MHz range | -46.45 dBc | -50.74 dBc | -35.3 dBc | the same |
| 1 MHz, 20 MHz range | -50.61 dBc at full scale | -48.04 dBc at full scale | about -50 dBc at half scale | thd bench of the same run |

At the band edge the model gives 9.4 to 15.4 dB less distortion than the transistors, so it does not yet predict the edge THD. No full-scale 1 MHz figure of the transistors was compared here. If their distortion at 1 MHz grows with amplitude as a second or third harmonic does (6 or 12 dB for twice the amplitude), their full-scale 1 MHz tone lies between about -44 and -38 dBc, against -50.6 and -48.0 dBc in the model, so the model is likely short at 1 MHz too.

The A path does not explain the gap. With the cell curves, which give the A pair and the inverter their own static transfers, the 1 MHz tone gains 1.7 to 2.6 dB of distortion, mostly second harmonic, but the edge tone loses 3.4 to 4.3 dB, because its second harmonic falls by 7.7 to 13.7 dB. The third harmonic stays within 1.0 dB of the node curves' at every tone. The inverter's current in the held-B sweep departs from its tangent by up to 1.5 % at 150 uA into A1 (scratch sweep, schematic, tt), of the order of the copies' own departures.

The model still lacks three mechanisms, none of which is separated yet.

- Nonlinear capacitances. The gate and junction capacitances at A and B and at the copies' gates vary with their voltages, and static curves cannot hold them. Their currents grow with frequency, so they would matter most at the edge, where the gap is largest.
- itov. Its amplifier drives 0.5 V peak into the ADC's 1 pF with a loop gain that falls toward the band edge, and the model keeps it linear. A DC sweep of itov would give only its static part.
- Offsets. Each curve is taken about its own block's quiescent point, so the offsets between blocks, which shift each copy along its curve in the filter, are left out. They can add even harmonics.

The second harmonic is where the two curve sets differ most and where offsets act, so a next step is a tone of the whole filter's transistors at full scale and 1 MHz, beside the model's, with the harmonics printed one by one.
