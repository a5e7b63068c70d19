# Integrator rail

The first rail fed a diode-connected follower replica from a PMOS source and copied its gate voltage to the main follower. The main follower's drain sits on VDDA while the replica's drain sat at its own gate, so the main follower's drain conductance moved VINT with VDDA, and the cutoff moved 7 % between 3.0 V and 3.6 V. Both followers now have their drains on VDDA, and a loop sets the common gate so that the replica branch carries the reference current (a copy of the replica's NMOS, cascoded from the replica's own node so that its drain sits where the replica's does).

That copy was first a quarter-size single-finger device. With the finger-width effect of the kit and 1.5 V more drain voltage than the replica it copied, the branch current came out 37 % low at -40 C. It is now the same 8-finger device as the replica, under a cascode.

The cutoff still moved 2.6 % between 3.0 V and 3.6 V. The NMOS mirror that turns the bias current into the PMOS reference had its drain on a node that follows VDDA. It is now a self-biased cascode mirror, and Gm moves 0.25 % over the supply range at tt (a one-off operating-point sweep of the whole filter, not kept as a bench, schematic).

## Revised operating point

The replica branch is now ten b units (the integrators' gate-on-B unit) at 42 uA, and the follower XMF1 is sixteen 1.75 um fingers at 0.45 um, with XMF fifteen times it for the ladder's 638 uA at tt. At gm/ID 8 in the integrators, VINT is 1.84 V at ss_cold and the follower's gate stays 0.41 V below VDDA at 3.0 V (stab bench, schematic). At ss_hot the figures are 1.73 V and 0.55 V.

The reference mirror (XMI, XMO) and the loop copy XMX were the rail's main noise at OUT. In benches/blocks/ladder_noise.sp at ss_hot and code 5 the rail gave 55 uV rms in the 20 MHz range and 107 uV in the 5 MHz range (1 kHz to 15 MHz), where the VINT decoupling does less. With the gate filter XCG raised from 2.4 pF to 9.6 pF the rail gives 21 uV and 54 uV. Start-up is still 1.2 us at ss_cold and 1.5 us at ss_hot (startup bench, schematic).
