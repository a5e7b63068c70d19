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

No second attempt was made at first. Splitting the zero between integ1 and integ3 gains nothing (only the sum counts), a tracking zero was estimated at 0.02 dB, and the 1.0 dB of the stretch rows lies within 0.009 dB of the floor of any third-order response. Attempts 2 and 3 below were made later.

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

## Element values of the fitted ladder

`python3 -m hoyladder.model LOG` also prints the element values of the fitted ladder. With T of one each integrator is its C_B, its own copy and the copies that close the two loops, where a copy into a node A is scaled by that node's current gain gm_ab / G_A. The normalisation puts c1 c3 at its prototype value, and l2 is taken from each loop. An equally terminated ladder gives the same l2 from both. The same output gives the least ripple that a third-order all-pole lowpass can read when it drives itov's fitted closed loop.

The circuit after attempt 1 was measured again after the rail's change (cascoded followers), with `signoff sim signoff/hoyladder.toml ac --corner CORNER --samples 0 -j 1` and the model bench at each corner, schematic with the extracted integ2:

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| ripple_20m_db, transistors | 1.037 | 1.086 | 1.064 | 1.044 |
| ripple_5m_db, transistors | 1.018 | 1.010 | 1.008 | 1.008 |
| c1, l2, c3, 20 MHz range, model | 2.018, 1.031, 2.029 | 2.019, 1.028, 2.028 | 2.018, 1.025, 2.029 | 2.019, 1.026, 2.028 |
| c1, l2, c3, 5 MHz range, model | 2.022, 1.014, 2.025 | 2.023, 1.011, 2.025 | 2.022, 1.012, 2.025 | 2.023, 1.012, 2.025 |
| least ripple into itov, 20 MHz range (dB) | 0.997 | | | |

The middle element is 2.5 to 3.1 % long in the 20 MHz range and 1.1 to 1.4 % long in the 5 MHz range at every corner. The current gain of node A of integ2 and integ3 (0.978 to 0.980) lengthens it by about 2.2 % in both ranges, and the drawn integ2's capacitance at B2 lies 1.7 % further above its design value than integ1's and integ3's in the 20 MHz range, where its fixed extracted parasitics are a larger share. itov's closed loop (a1 of 1.9 ns with the 1 pF load) takes 0.07 dB off the response at the ripple edge, which raises the floor of the bench's window from 0.991 to 0.997 dB in the 20 MHz range. In the 5 MHz range the same loop is four times slower against the edge and the floor stays at 0.991 dB.

## Attempt 2: element values of integ1 and integ3

Attempt 2 of doc/notes/linearity.md scaled node B of integ3 up 1.4 times before this attempt. Its own copy of 13 fingers is 3.2 % stronger than 0.9 of its output copies, so the load termination is 3.2 % too strong. That circuit gave 1.085, 1.099, 1.107 and 1.071 dB in the 20 MHz range and 1.045, 1.043, 1.047 and 1.030 dB in the 5 MHz range (tt, ss_hot, ff_cold, ss_cold, ac bench). Its model at tt reads c1 2.047, l2 1.046 and 1.079 from the two loops, and c3 2.000 in the 20 MHz range.

A larger c in integ1 and integ3 shortens the middle element, and a larger c in integ3 also offsets the strong termination. Scratch copies of the ac bench's response deck, with the bench's trim code held and c and tau of integ1 and integ3 set through alterparam, placed the least worst case of both ranges at c of 1.045 times 6.86 pF in integ1 and 1.05 times 14.41 pF in integ3. The bench's own trim search then chose codes one or two lower, because the larger banks lower the cutoff, and the ripple moved by up to 0.02 dB against the held codes. The drawn integ2's extracted parasitics are fixed while every bank's trimmed part follows the code, so the element values depend on the code and the held-code sweeps only point the way. The zero was therefore set with the bench itself, at c of 7.17 pF in integ1 and 15.13 pF in integ3:

| tau of integ1 and integ3 (ns) | 0.37 | 0.39 | 0.40 | 0.43 |
|---|---|---|---|---|
| tt, 20 MHz | 1.055 | 1.045 | 1.040 | 1.026 |
| ss_hot, 20 MHz | 1.099 | 1.078 | 1.068 | 1.043 |
| ff_cold, 20 MHz | 1.060 | 1.072 | 1.078 | 1.095 |
| ss_cold, 20 MHz | 1.032 | 1.042 | 1.050 | 1.075 |
| tt, 5 MHz | 1.017 | 1.016 | 1.016 | 1.014 |
| ss_hot, 5 MHz | 1.005 | 1.006 | 1.007 | 1.008 |
| ff_cold, 5 MHz | 0.997 | 0.996 | 0.996 | 0.995 |
| ss_cold, 5 MHz | 1.005 | 1.006 | 1.006 | 1.006 |

Every figure is from `signoff sim signoff/hoyladder.toml ac --corner CORNER --samples 0 -j 1`, schematic with the extracted integ2. The trimmed codes are 12 and 13 at tt, 6 and 7 at ss_hot and 21 and 22 at the cold corners. Attempt 2 keeps tau at 0.40 ns, where the 20 MHz range reads 1.040 to 1.078 dB and the 5 MHz range 0.996 to 1.016 dB. Against the circuit after attempt 1, the worst corner of the 20 MHz range went from 1.086 to 1.078 dB and of the 5 MHz range from 1.018 to 1.016 dB, and ff_cold now meets the 5 MHz stretch row. The remaining spread of the 20 MHz range is again the spread of the best zero over temperature (ff_cold wants 0.37 ns or less, ss_hot 0.43 ns or more), and that of the 5 MHz range runs from tt to ff_cold.

The edge tone at ff_cold in the 5 MHz range went from -40.01 to -39.90 dBc with these element values (noise bench), which led to attempt 3 of doc/notes/linearity.md.

## Attempt 3: a zero that follows the delays

Attempt 2 left the spread of the best zero over temperature: ff_cold wants 0.37 ns or less and ss_hot 0.43 ns or more. The lag that the zero offsets comes from the copies' delay and the node-A pole, which both grow with temperature and in the slow corner, while rppd hardly moves. capbank's zero resistor is therefore split into a fixed rppd part (tau) and an NMOS in triode (XMZ, tm), whose gate sits at VDDA behind 1 Mohm and 2 pF (a pole near 70 kHz, so that VDDA ripple does not modulate it) and whose channel sits near 0.85 V. Its resistance is 2.4 times higher at ss_hot than at ff_cold, close to the spread of the best zero. integ3's bank is 16.21 pF after attempt 3 of doc/notes/linearity.md (node B3 scaled 1.5 times), and integ1's stays at 7.17 pF.

The split was set with the ac bench itself (`signoff sim signoff/hoyladder.toml ac --corner CORNER --samples 0 -j 1`, schematic with the extracted integ2, the bench's own trim search), after grids of scratch runs of the bench's response deck with the codes held:

| tag | c of integ1, integ3 (pF) | tau, tm at tt (ns) | 20 MHz: tt, ss_hot, ff_cold, ss_cold (dB) | 5 MHz: tt, ss_hot, ff_cold, ss_cold (dB) |
|---|---|---|---|---|
| w1 | 7.17, 16.21 | 0.14, 0.22 | 1.072, 1.088, 1.013, 1.025 | 1.016, 1.014, 0.997, 1.007 |
| w2 | 7.17, 16.21 | 0.10, 0.26 | 1.067, 1.066, 1.020, 1.031 | 1.015, 1.016, 0.997, 1.006 |
| w3 | 7.17, 16.21 | 0.18, 0.20 | 1.057, 1.083, 1.017, 1.033 | 1.015, 1.012, 0.996, 1.008 |
| w4 | 7.17, 16.21 | 0.08, 0.30 | 1.044, 1.027, 1.012, 1.048 | 1.013, 1.018, 0.997, 1.006 |
| w5 | 7.17, 16.21 | 0.04, 0.34 | 1.044, 1.023, 1.020, 1.050 | 1.013, 1.019, 0.997, 1.007 |
| w6 | 7.17, 16.21 | 0.12, 0.30 | 1.009, 1.024, 1.026, 1.072 | 1.010, 1.020, 0.996, 1.008 |
| x1 | 7.17, 16.21 | 0.10, 0.28 | 1.046, 1.037, 1.010, 1.046 | 1.013, 1.017, 0.997, 1.006 |
| x2 | 7.17, 16.21 | 0.06, 0.31 | 1.054, 1.032, 1.021, 1.042 | 1.013, 1.017, 0.997, 1.006 |
| x3 | 7.25, 16.21 | 0.08, 0.30 | 1.051, 1.034, 1.015, 1.041 | 1.021, 1.020, 1.002, 1.015 |

Attempt 3 keeps x1 (tau 0.10 ns, tm 0.28 ns). The worst corner of the 20 MHz range falls from 1.078 dB (attempt 2) to 1.046 dB, and the spread over the corners from 0.038 to 0.036 dB, with tt and ss_cold now the worst. The 5 MHz range reads 0.997 to 1.017 dB, so ff_cold meets its stretch row and the other corners miss it by 0.006 to 0.017 dB. The triode took the temperature spread between ss_hot and ff_cold (0.027 dB, against 0.010 in attempt 2), but ss_cold and tt now want opposite zeros (w6 gives 1.009 at tt and 1.072 at ss_cold), which a resistor that follows only temperature and process cannot give both.

## Where the stretch rows stand

The stretch rows (1.0 dB) are still missed after three attempts. The least ripple of any third-order all-pole response into itov's loop is 0.997 dB in the 20 MHz range (above), so 0.003 dB is all that separates the bound from the floor of the window, and the remaining 0.04 dB are the element values and the zero's spread over the corners. The rows stay printed as missed, with their best figures, in signoff/pending.

## Rows of the circuit after attempt 3

Schematic with the extracted integ2, `signoff sim signoff/hoyladder.toml BENCH --corner CORNER --samples 0 -j 1` on the circuit of attempt 3 here and attempt 3 of doc/notes/linearity.md, before itov's output stage of doc/notes/itov.md was merged (the cells of commit 0c59deb on its branch):

| row | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| ripple_20m (dB) | 1.046 | 1.037 | 1.010 | 1.046 |
| ripple_5m (dB) | 1.013 | 1.017 | 0.997 | 1.006 |
| atten_20m (dB) | 35.61 | 35.47 | 35.66 | 35.11 |
| atten_5m (dB) | 36.32 | 36.96 | 36.41 | 36.53 |
| fc_20m (%) | 1.37 | 0.79 | 1.53 | 1.44 |
| fc_5m (%) | 0.48 | 2.43 | 0.31 | 1.57 |
| span_20m (%) | 32.98 | 33.26 | 32.53 | 32.67 |
| span_5m (%) | 34.65 | 34.79 | 34.29 | 34.35 |
| model_fc_20m, model_fc_5m (%) | 0.013, 0.61 | | | |
| func_tt (dB) | -0.673 | | | |
| power (mW) | 4.377 | | | |
| tia_pm (deg) | | | | 49.12 |
| startup (us) | | 3.01 | | |

With 8 mismatch samples at tt (`--samples 8`), ripple_20m_mm runs from 1.034 to 1.157 dB and ripple_5m_mm from 1.002 to 1.118 dB. The stability bench of that table still modelled integ3's output copy on S at 10 fingers; benches/stab.sp now takes 15, as tests/test_benches.py requires, and after the merge with itov's output stage it reads 53.20 deg at ss_cold (`signoff sim signoff/hoyladder.toml stab --corner ss_cold --samples 0 -j 1`). The ac bench after the merge reads 1.032, 1.024, 1.007 and 1.053 dB in the 20 MHz range and 1.012, 1.018, 0.996 and 1.007 dB in the 5 MHz range (tt, ss_hot, ff_cold, ss_cold). The passband gain is 0.18 dB lower than after attempt 1, because integ3's own copy is 3.7 % strong (doc/notes/linearity.md). The figures of the whole filter after the merge with itov's output stage are in the README's results table.
