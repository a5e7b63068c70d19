# Bias start-up

The first start-up device pushed current from PB into NB while ST was high. Enabling from the off state at ss_cold and 3.0 V then gave no output current. NC was still at 0 V, so the NMOS cascodes were off and the injected current had no path to VSSA. NB rose until XMSD pulled ST down, and the kick ended before PB had moved. NC is made from PB and PC is made through a cascode on NC, so neither could rise on its own. A pull-up of ST that was throttled by NC made this worse, because NC rose early and starved it.

The kick devices now pull PB and PC to VSSA, NC comes from an uncascoded PMOS so that it rises as soon as PB falls, and the pull-up of ST is gated by ENB alone. The enable settles within 0.6 us at every corner and supply in benches/blocks/bias_startup.sp.

The pull-up of ST is a 0.3 um wide PMOS of 100 um length. With ENB on the gate along its whole length, the enable edge coupled into ST and drove it 0.45 V below VSSA, and the 3.6 V transient at tt stopped with a timestep too small. The pull-up is now two devices in series, with ENB on the one at VDDA and VSSA on the gate of the one at ST.

ENH must swing to VDDA. Held 0.6 V below VDDA at 85 C, the clamps on PB and PC conduct and the outputs drop by 14 %.

Under the kit's mismatch models the cutoff spread from -36 % to +18 % at tt over eight seeds, which is beyond the trim span. The bias cell set this spread. Its core pair was a single 0.86 um finger against four of them, and the ratio of 1 to 4 left 73 mV across the resistor, so the threshold mismatch of the pair moved IBR between 4.7 and 12.3 uA. XMNA is now eight 1.75 um fingers of the integrator NMOS at 40 uA, which is the integrators' own density, and the PMOS mirror feeds XMNB a quarter of that current. XMNB has 64 fingers and so runs at a density 32 times lower, and the resistor carries 175 mV. The sigma of IBR over the same eight seeds fell from 24 % to 3.1 % in the cell alone, and Gm of the whole filter now spreads from -4.8 % to +6.7 % (a one-off operating-point run of the whole filter at tt over the same seeds, not kept as a bench). The cell draws 85 uA at tt.

XMNB sits with its bulk on its source in an isolated p-well. With its bulk on VSSA the body effect took a quarter of the voltage across the resistor and put the slope factor into gm times R, which then spread by 2.9 % either way over the four corners instead of 1.7 %.

The larger core broke the start-up. XMPA has sixteen fingers against the single finger of XMPN, so NB rose long before NC. The kick ended as soon as XMSD saw NB, and the core stayed near zero with NB close to VDDA and both NMOS cascodes off. XMSN, a follower from ST, now lifts NC during the kick, so the cascodes conduct before XMSD on NB can end it.

Gating XMSD from NC instead made the operating point of the whole filter fail at ss_cold with a singular matrix in the bias resistor, and the cell alone failed the same way from 2.8 to 3.0 V, since the kick then shut itself off through XMSK, PB, XMPN and NC without the core having to conduct. With XMSD on NB and XMSN lifting NC, the cell and the whole filter converge from scratch at all four corners.

Every figure in this note is from schematic runs with the kit's junction areas and estimated wire loads, in the decks named here and in benches/blocks/bias_op.sp.

## Revised reference device

XMNA is now ten b units of the integrators (1.75 um by 1.2 um) at 40 uA, which is the integrators' density at gm/ID 8, and XMNB is eighty of them. The resistor is 1.43 times longer in both materials, so that IBR stays 10 uA at tt, and it now carries 250 mV instead of 175 mV. The larger gate area and the larger voltage across the resistor both shrink the share of the core's offset in gm times R. Figures from benches/blocks/bias_op.sp, schematic:

| corner | IBR | voltage across R | gm/ID of XMNA | gm of XMNA times R |
|---|---|---|---|---|
| tt | 10.0 uA | 250 mV | 7.8 | 7.81 |
| ss_hot | 10.8 uA | 300 mV | 6.5 | 7.78 |
| ss_cold | 9.6 uA | 213 mV | 9.0 | 7.72 |
| ff_cold | 9.1 uA | 201 mV | 9.7 | 7.81 |

gm times R moves from 7.85 at -40 C to 7.73 at 85 C at tt (benches/blocks/bias_gmr.sp). With the whole filter, the mismatch sample that failed the cutoff row (its held code drifted from -5.8 % to +2.9 % over temperature) is gone: the worst of 8 samples at tt is now 3.02 % (20 MHz) and 2.95 % (5 MHz) after trim, and the untrimmed cutoff spreads with a sigma of 4.1 %.
