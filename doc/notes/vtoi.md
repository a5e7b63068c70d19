# V-to-I stage

Each input drives a PMOS follower whose drain closes a local loop through an NMOS core device, so the follower source (XP, XN) copies the input with the follower's VSG added and the core carries whatever current the source node needs. The degeneration is two 5.6 kOhm rppd units in series between XP and XN, and one PMOS tail feeds their midpoint M. The tail's noise and supply ripple split equally into both halves and cancel in the push-pull output, and M sits a fixed 0.32 V above the follower sources, so a single uncascoded tail fits at 1.6 V of common mode and 3.0 V. Each core is copied 1x. The negative copy sinks from IOUT directly and the positive copy drives a cascoded PMOS mirror that sources into IOUT, so Is = 2 (VINP - VINN) / 11.2 kOhm, or 90 uA peak for 1.0 Vpp differential. The resistor unit is the itov feedback unit, so the passband gain tracks over process.

The tail is not set by IB. It is the VGS of XMR1 across 15 more degeneration units, so it follows the resistor that sets the full-scale current. XMSW opens that reference when IB is absent. Core and copy drains are held near 0.52 V by cascodes from VCN, and the mirror cascodes take their gate from a separate diode (BPC) so that the signal node PD carries only the two mirror gates. A 25 fF capacitor across the degeneration (XCD) adds a zero near 570 MHz that offsets the lag of the mirror at 20 MHz.

| quantity at 1.4 V common mode | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| VDDA current (uA) | 241 | 218 | 275 | 270 |
| tail (uA) | 115 | 104 | 128 | 129 |
| core at rest (uA) | 52.5 | 47.2 | 60.1 | 59.4 |
| tail VSD (V) | 0.92 | 0.62 | 1.23 | 0.50 |
| current with IB absent (uA) | 0.00002 | 0.0003 | 0.045 | 0.0000001 |

These come from benches/blocks/vtoi_op.sp (schematic). The results below come from schematic runs of the block decks named in the table, with node A loaded by a complementary diode pair near the middle of VINT.

| figure | tt | ss_hot | ff_cold | ss_cold | deck |
|---|---|---|---|---|---|
| Gv (uS) | 177.0 | 159.3 | 198.4 | 197.9 | vtoi_ac.sp |
| Gv phase at 20 MHz (deg) | -2.6 | -3.2 | -2.0 | -2.1 | vtoi_ac.sp |
| Gv peaking above 100 MHz (dB) | 3.3 | 2.7 | 4.2 | 3.7 | vtoi_ac.sp |
| IOUT for 100 mV at 1 MHz on VDDA (uA) | 0.031 | 0.026 | 0.047 | 0.057 | vtoi_ac.sp |
| THD at full scale, worst common mode (dBc) | -57.5 | -56.2 | -59.1 | -59.7 | vtoi_thd.sp |
| least core current at full scale, 1.6 V (uA) | 7.5 | 6.5 | 8.5 | 8.3 | vtoi_dc.sp |
| VDDA current at 1.2 V (uA) | 244 | 221 | 271 | 274 | vtoi_dc.sp |
| step overshoot (%) | 14.0 | 12.6 | 16.1 | 14.2 | vtoi_step.sp |

The overshoot is mostly the XCD zero passing the 0.2 ns edge. Its share of the output noise of the whole filter at ss_hot is 248 uV rms in the 20 MHz range and 166 uV rms in the 5 MHz range (noise table at code 16, schematic), led by the four core and copy NMOS devices (flicker and white about equal), then the PMOS mirror, the followers and their sinks, and the degeneration.

## Design failures

The output copies first carried 1.8 times the core current instead of 2. The copy was one 12 um finger and the core one 6 um finger, and the kit's model changes with finger width, so equal drawn ratios did not give equal current ratios. Every matched group now uses one finger width and sets its ratio with ng.

A tail mirrored from IB did not hold the cores on at full scale. IB is a constant-gm current that falls to 0.86 of its typical value at ss_cold, while the fast resistors there raise the full-scale current by 11 %. At ss_cold with 10 uA in IB the core current reached zero at full scale and the linearity error was 2.9 % at 1.6 V of common mode (vtoi_dc.sp). Holding the margin from IB would have cost about 270 uA at tt. The tail now comes from the VGS/R reference described above. Its temperature drift was set by the length of XMR1: at w=4u l=2u the least core current at full scale was 3.1 uA at ss_hot against 9.5 uA at ss_cold, at w=1u l=4u it was 14.7 uA against 5.6 uA, and w=2u l=3u balances them (vtoi_dc.sp).

The reference loop first held itself on with IB absent and drew 19 uA at its operating point and 35 uA after 2 us of transient at tt (schematic, an IB-off deck that became vtoi_op.sp). XMSW, gated by IB, now opens the resistor string, and the off current is below 0.05 uA at every corner.

With 1 um cores and copies, a 40 um follower, 14 fF on each follower drain and a 1 um PMOS mirror whose cascodes shared its gate, the phase of Gv at 20 MHz was -11 to -17 degrees. At ss_hot the follower sources alone lagged 8 degrees and the mirrored half 14 degrees more than the direct half. The cores and copies went to 0.6 um, the drain capacitors were removed, the mirror moved to strong inversion at 0.45 um with its cascode gates on BPC, and XCD was added. The phase is now within 3.2 degrees (vtoi_ac.sp).

THD at ss_hot reached -54.3 dBc at 1.6 V of common mode with the core drains at 0.47 V, mostly from the sinking copy, whose cascode and copy leave saturation at the peak current while node A is at its lowest. At 1.4 V of common mode and ss_hot the second harmonic of the output was -52.8 dBc with the drains at 0.39 V, -57.2 dBc at 0.47 V, -59.4 dBc at 0.56 V and -58.6 dBc at 0.68 V, so XMNV2 now holds them near 0.52 V (a copy of vtoi_thd.sp that also resolves the harmonics of each half, schematic).
