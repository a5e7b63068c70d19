# Passband ripple

The prototype is the 1.00 dB Chebyshev, and the ac bench measures ripple as the peak-to-peak gain from 10 kHz to 0.913 of the measured cutoff. Every excess phase in the integrators' loops (the node-A poles of integ2 and integ3, the copies' delays, the feedthrough of the inverters and feedback pairs) enhances Q and lifts the peak near the band edge. Each bank's series resistor XRZ gives a zero that offsets it, and itov's closed loop adds a little peaking of its own. The zero's time constant is 0.36 ns in integ1 and integ3 and 0.2 ns in the drawn integ2.

## The floor of the ripple window

The window ends at 0.913 of the cutoff, which is where the 1 dB Chebyshev reaches its ripple edge, so that response reads 1.000 dB. A design with less ripple droops past its ripple edge inside the window (the 0.5 dB Chebyshev reads 1.2 dB), and one with more shows it. `model.third_order_floor` searches the two free coefficients of 1 / (s^3 + a s^2 + b s + 1) from the Chebyshev's and finds 0.991 dB as the least ripple that any third-order all-pole lowpass can read in this window (tests/test_model.py). The stretch rows at 1.0 dB therefore leave 0.009 dB for every error of the filter at every corner in both ranges. Loss does not buy margin below that. In the ideal ladder (scratch runs of `model.ideal`), a lead of 0.005 rad at the edge in every integrator reads 1.071 dB against 1.113 dB for the same lag, and T of 0.99 in all three reads 1.084 dB. Only T of 0.99 in integ1 or integ3 alone reads under 1.0 dB, at 0.995 dB.

## Ripple budget of the fitted ladder

The model bench fits each block at the corner and trim code of the whole filter (doc/notes/model.md). `python3 -m hoyladder.model LOG` reads the fitted parameters back from the bench's log and sets one term at a time to its ideal value: T of one, no node-A pole (C_A of zero), no feedthrough, no copy delay, no zero in the bank, no pole in vtoi, and an ideal itov. The table gives the ripple in dB, model, from `signoff sim signoff/hoyladder.toml model --corner CORNER --samples 0 -j 1` at commit 01bd110 (block runs of the schematic blocks with the extracted integ2). The transistors' ripple of the same runs is beside it.

| 20 MHz range | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| transistors | 1.117 | 1.255 | 1.023 | 1.025 |
| model as fitted | 1.222 | 1.338 | 1.129 | 1.163 |
| T of one | 1.260 | 1.383 | 1.157 | 1.177 |
| no node-A pole | 1.038 | 1.065 | 1.057 | 1.048 |
| no node-A pole in integ2 | 1.087 | 1.122 | 1.061 | 1.062 |
| no node-A pole in integ3 | 1.106 | 1.165 | 1.077 | 1.081 |
| no feedthrough | 1.159 | 1.263 | 1.105 | 1.113 |
| no copy delay | 1.088 | 1.056 | 1.134 | 1.108 |
| no zero in the banks | 1.727 | 1.857 | 1.610 | 1.669 |
| vtoi without its pole | 1.226 | 1.343 | 1.132 | 1.166 |
| itov ideal | 1.176 | 1.287 | 1.088 | 1.115 |
| every term ideal | 1.016 | 1.024 | 1.024 | 1.019 |

| 5 MHz range | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| transistors | 1.019 | 1.049 | 1.062 | 1.046 |
| model as fitted | 1.048 | 1.052 | 1.035 | 1.035 |
| T of one | 1.042 | 1.042 | 1.030 | 1.025 |
| no node-A pole | 1.025 | 1.052 | 1.035 | 1.024 |
| no feedthrough | 1.041 | 1.044 | 1.029 | 1.028 |
| no copy delay | 1.034 | 1.059 | 1.053 | 1.033 |
| no zero in the banks | 1.122 | 1.127 | 1.086 | 1.124 |
| itov ideal | 1.045 | 1.050 | 1.033 | 1.031 |
| every term ideal | 1.011 | 1.022 | 1.015 | 1.009 |

In the 20 MHz range the node-A poles of integ2 and integ3 and the copies' delays raise the ripple most, and both grow with temperature. The node-A poles are worth 0.27 dB at ss_hot against 0.07 dB at ff_cold, and the delays 0.28 dB against nothing, while the fixed zero takes about 0.5 dB back at every corner. integ1's node-A pole lies outside the ladder's loops (it only filters Is) and does not count. itov adds 0.04 to 0.05 dB, and T below one already removes 0.01 to 0.05 dB. With every term ideal 1.009 to 1.024 dB remain, which are the element values as fitted. In the same fits at tt and ff_cold, integ1's and integ3's C times the edge frequency over their own copy's gm is 1.2 to 2.3 % below 2.0236, and integ2's within 1.1 % of its value. The model reads 0.08 to 0.14 dB more than the transistors in the 20 MHz range, so the budget ranks the terms but its sum is not the transistors' ripple. In the 5 MHz range every frequency-dependent term is four times smaller, and what remains is the element values and T.

The zero is the only term that can follow the others without redrawing integ2. benches/blocks/ripple_tau.sp sweeps the time constant of the integ1 and integ3 banks in the whole filter with every block as its schematic. A scratch run of the same sweep on the ac bench's own netlist (the extracted integ2, the bench's codes) after attempt 1 of doc/notes/linearity.md gives, in the 20 MHz range:

| tau of integ1 and integ3 (ns) | 0.30 | 0.35 | 0.40 | 0.45 |
|---|---|---|---|---|
| tt, code 14 | 1.073 | 1.043 | 1.024 | 1.063 |
| ss_hot, code 7 | 1.151 | 1.101 | 1.057 | 1.038 |
| ff_cold, code 24 | 1.047 | 1.085 | 1.121 | 1.156 |
| ss_cold, code 24 | 1.032 | 1.062 | 1.099 | 1.133 |

A second scratch sweep at ss_hot that set the two time constants apart (0.26 to 0.46 ns each) gave the same ripple wherever their sum was the same, so only the sum counts. The best time constant runs from 0.26 ns at ff_cold to at least 0.45 ns at ss_hot, far more than the lag terms change, because the zero only has to cover the lag beyond what the other leads already take. The 5 MHz range moves by under 0.01 dB over the same sweep. A resistor that tracked the lag would need a temperature coefficient near 1 %/K. The kit's rppd and rhigh do not have it. A triode NMOS with its gate on VDDA would follow mobility but also VDDA (ss_cold wants 0.30 ns at 3.0 V where it would give about 0.37 ns), and its gate would carry VDDA ripple into the bank. It is estimated to save about 0.02 dB against the best fixed value and was not tried.

## Attempt 1: a longer zero in integ1 and integ3

The time constant of the integ1 and integ3 banks went from 0.2 to 0.36 ns (XRZ of 52 and 35 ohm, tau in integ1.spice and integ3.spice). The circuit before is the one with XMBAL (attempt 1 of doc/notes/linearity.md). Its ripple is given beside that of the circuit before any change (the transistors' responses of the model runs at 01bd110 above, the circuit of 5ac4ab5). The other figures are schematic with the extracted integ2, from `signoff sim signoff/hoyladder.toml ac --corner CORNER --samples 0 -j 1`.

| corner | 20 MHz, no change | 20 MHz, with XMBAL | 20 MHz, attempt 1 | 5 MHz, no change | 5 MHz, with XMBAL | 5 MHz, attempt 1 |
|---|---|---|---|---|---|---|
| tt | 1.117 | 1.154 | 1.040 | 1.019 | 1.023 | 1.019 |
| ss_hot | 1.255 | 1.253 | 1.091 | 1.049 | 1.015 | 1.011 |
| ff_cold | 1.023 | 1.061 | 1.060 | 1.062 | 1.012 | 1.008 |
| ss_cold | 1.025 | 1.073 | 1.040 | 1.046 | 1.008 | 1.005 |

XMBAL by itself removed most of the excess in the 5 MHz range. VINT's ripple at the signal frequency had acted on the response as well as on the distortion.

The trimmed codes after attempt 1 are 14 and 15 at tt, 7 and 8 at ss_hot and 23 and 24 at the cold corners (20 and 5 MHz range), one code below those of 5ac4ab5, because the longer zero lowers the cutoff by about 1 %. The 20 MHz range now lies between 1.040 and 1.091 dB, against 1.023 to 1.255 dB before, and the 5 MHz range between 1.005 and 1.019 dB, against 1.019 to 1.062 dB. The stretch rows are still missed at every corner. What is left in the 20 MHz range is the spread of the lag over temperature that a fixed zero cannot follow (0.02 to 0.05 dB at ff_cold and ss_hot against each corner's best value), the element values (0.01 to 0.02 dB in the model) and the floor of the window. The model bench after attempt 1 reads 1.097 dB at tt and 1.209 dB at ss_hot in the 20 MHz range against the transistors' 1.040 and 1.091 dB. Its excess over the transistors fell from 0.10 to 0.06 dB at tt, because the model holds VINT still and the transistors' VINT now carries almost no signal either.

No second attempt was made. Splitting the zero between integ1 and integ3 gains nothing (only the sum counts), a tracking zero was estimated at 0.02 dB, and the 1.0 dB of the stretch rows lies within 0.009 dB of the floor of any third-order response.

## Rows after attempt 1

Every figure is schematic with the extracted integ2, from `signoff sim signoff/hoyladder.toml BENCH --corner CORNER --samples N -j 1` on the final circuit (attempt 1 here and attempt 1 of doc/notes/linearity.md).

| row | tt | ss_hot | ff_cold | ss_cold | before, worst (5ac4ab5) |
|---|---|---|---|---|---|
| fc_20m (%) | 1.32 | 0.89 | 0.58 | 0.59 | 1.031 |
| fc_5m (%) | 1.20 | 1.13 | 0.35 | 1.03 | 2.236 |
| span_20m (%) | 33.22 | 33.48 | 32.85 | 32.89 | 33.25 |
| span_5m (%) | 34.61 | 34.76 | 34.47 | 34.52 | 35.1 |
| untrimmed_20m (%) | -4.82 | -20.51 | 15.10 | 14.95 | -18.6 to 18.09 |
| atten_20m (dB) | 35.52 | 35.53 | 35.39 | 35.35 | 35.37 |
| atten_5m (dB) | 36.46 | 36.47 | 36.39 | 36.50 | 36.18 |
| model_fc_20m (%) | 0.031 | 0.025 | | | 0.3235 |
| model_fc_5m (%) | 0.555 | 0.505 | | | 0.7787 |
| func_tt (dB) | -0.494 | | | | -0.4936 |

With 8 mismatch samples at tt, ripple_20m_mm runs from 1.020 to 1.104 dB (1.226 dB before) and ripple_5m_mm from 1.013 to 1.065 dB (1.07 dB before). The noise bench's dynamic range and the other rows that were run are in doc/notes/linearity.md.
