# I-to-V stage

itov holds the summing node S at VN and returns the ladder's output current through its feedback network (cells/itov_fb.spice), a 5.6 kOhm rppd unit with 52 fF across it, so OUT = VN - 5.6 kOhm x (current from integ3 into S) and full scale at OUT is VN plus or minus 0.5 V for 90 uA. The resistor is the vtoi degeneration unit, which keeps the passband gain at 0 dB over process. benches/stab.sp instantiates the same itov_fb cell, so a change of the network reaches the stability bench.

The amplifier (cells/tia_amp.spice) has a PMOS input pair of 64 uA a side into a cascoded NMOS mirror with 2 um mirror devices, and a class-AB output stage. The first stage output drives the NMOS output device directly (GN) and the PMOS output device (GP) through a floating source, XMAN and XMAP in parallel, which carries 8 uA from XMIA to XMIB. Their gates sit on translinear stacks built from one output finger under a replica of each floating device, so both output devices (18 fingers each) idle near 100 uA at tt and either can deliver several mA. XCAB ties the two gates together at high frequency. Miller compensation (550 fF) returns to the source of the mirror's output cascode. The cascode gate, the PMOS reference and IB are decoupled with 300 fF each, because their noise otherwise reaches the output above 1 MHz. The tail current and the compensation are sized for the ADC's sampling kick (Sampling load, below): the pair kept its size when its current tripled, so that the slew rate into the compensation rose faster than the loop's bandwidth.

With ENH low, itov shunts IB and pulls OUT to VSSA, and every gate of the amplifier is driven to its off rail (ENH and ENB are both ports of tia_amp). Without that, GP at VDDA pushed GN up through XMAP and the input pair conducted.

| figure | tt | ss_hot | ff_cold | ss_cold | deck |
|---|---|---|---|---|---|
| tia_pm_deg, 1 pF | 62.3 | 68.9 | 54.9 | 54.7 | stab.sp |
| tia_pm_deg, wire only | 77.6 | 87.5 | 67.1 | 69.1 | stab.sp |
| loop crossover, 1 pF (MHz) | 141.5 | 118.2 | 169.7 | 166.7 | stab.sp |
| closed-loop bandwidth, 1 pF (MHz) | 170.0 | 142.8 | 204.3 | 204.1 | stab.sp |
| closed-loop peaking (dB) | 0.40 | 0.21 | 0.67 | 0.82 | stab.sp |
| transimpedance (kOhm) | 5.59 | 6.20 | 5.00 | 4.99 | itov_ac.sp |
| phase at 20 MHz (deg) | -13.1 | -16.2 | -10.3 | -11.0 | itov_ac.sp |
| quiescent VDDA current (uA) | 256 | 239 | 283 | 237 | itov_ac.sp |
| S offset from VN (mV) | -3.7 | -3.8 | -3.8 | -3.1 | itov_ac.sp |
| THD, 90 uA at 1 MHz, VN 0.75 V (dBc) | -81.7 | -79.6 | -83.4 | -81.9 | itov_tran.sp |
| THD, 90 uA at 17 MHz, VN 0.7 V (dBc) | -59.4 | -53.2 | -64.3 | -60.2 | itov_tran.sp |
| OUT with ENH low against 90 uA (mV) | 13 | 18 | 9 | 12 | itov_tran.sp |
| VDDA current with ENH low (uA) | 0.0020 | 0.0027 | 0.0018 | 0.0017 | itov_tran.sp |

The stab.sp rows come from `signoff sim signoff/hoyladder.toml stab --corner CORNER --samples 0 -j 1` at commit e9c593b (schematic, with the extracted integ2 in the filter that sets VINT and VN), the others from the block decks named at the same commit, schematic. Before the amplifier was resized for the ADC's kick (commit 1db11c2) the margin was 47.7 to 64.5 degrees, the crossover 102 to 156 MHz and the quiescent current 124 to 153 uA. The phase at 20 MHz and the bandwidth with 1 pF of the first circuit at ss_hot were -17.9 degrees and 153 MHz. The S offset is systematic: XMIA delivers 8.6 uA and XMIB sinks 7.9 uA at tt, and the difference unbalances the input pair. The 17 MHz distortion is generated in itov and is not filtered by the ladder. At ss_hot the amplifier adds 124 uV rms and the feedback network 87 uV rms to the output noise of the whole filter in the 20 MHz range (`signoff sim signoff/hoyladder.toml noise --corner ss_hot` at e9c593b, trimmed code, schematic with the extracted integ2), against 167 and 88 uV before the resizing. The input pair leads, then the mirror and the floating-source currents.

## Design failures

The first amplifier was a two-stage Miller design with a class-A output of 150 uA. With 1 pF on OUT its loop had 41 degrees of phase margin at 76 MHz, and the closed loop reached only 129 MHz with 3.4 dB of peaking. The output pole sat near 155 MHz, and the feedback network adds its own lag because Rf and the summing-node capacitance form a pole near 100 MHz. Returning the compensation capacitor to the mirror cascode's source moved the output pole above crossover. That class-A stage spent 140 uA that bought no noise, and it is replaced by the class-AB stage above.

With the class-AB stage and 200 fF of compensation, tia_pm_deg was 42.1 at tt (stab.sp). 300 fF gives 55 to 58 degrees before the decoupling capacitors and 56.5 to 66.6 after them.

Before the bias nodes were decoupled, the amplifier added 236 uV rms to the whole filter's output noise at ss_hot (20 MHz range), of which 139 uV came from the device feeding the cascode gate stack and 81 uV from the stack's triode device. The decoupling brought it to 171 uV (noise table, schematic).

With ENH low the amplifier first drew 5.2 uA at ff_cold (IB-off operating point, schematic), through GP, XMAP and the input pair as described above. With every gate driven off it draws under 1 nA. With 90 uA still flowing into S, the 4 um pull-down let OUT rise to 45 mV at ss_hot, so it was widened to 10 um (itov_tran.sp).

The first stability bench biased its copy of integ3's output copy from a diode of the old copy unit, and its loops shared VN and VINT with the closed-loop run, whose 1 A AC probe current moved both. It reported 56.5 to 66.6 degrees. The bench now takes VN and VINT from the filter through stiff copies (EVN, EVINT) and biases each loop's copy from a diode of the same copy, whose finger count (copy_fingers) a unit test holds equal to integ3's Xout. With that bench the margin is 47.7 degrees at ss_cold, 2.7 degrees over the specification's 45, and 52.8 to 63.2 degrees over the mismatch samples at tt and at the crossings (doc/crossings.md).
