# Bias start-up

The first start-up device pushed current from PB into NB while ST was high. Enabling from the off state at ss_cold and 3.0 V then gave no output current. NC was still at 0 V, so the NMOS cascodes were off and the injected current had no path to VSSA. NB rose until XMSD pulled ST down, and the kick ended before PB had moved. NC is made from PB and PC is made through a cascode on NC, so neither could rise on its own. A pull-up of ST that was throttled by NC made this worse, because NC rose early and starved it.

The kick devices now pull PB and PC to VSSA, NC comes from an uncascoded PMOS so that it rises as soon as PB falls, and the pull-up of ST is gated by ENB alone. The enable settles within 0.5 us at every corner and supply in benches/blocks/bias_startup.sp.

The pull-up of ST is a 0.3 um wide PMOS of 100 um length. With ENB on the gate along its whole length, the enable edge coupled into ST and drove it 0.45 V below VSSA, and the 3.6 V transient at tt stopped with a timestep too small. The pull-up is now two devices in series, with ENB on the one at VDDA and VSSA on the gate of the one at ST.

ENH must swing to VDDA. Held 0.6 V below VDDA at 85 C, the clamps on PB and PC conduct and the outputs drop by 14 %.
