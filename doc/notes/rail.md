# Integrator rail

The first rail fed a diode-connected follower replica from a PMOS source and copied its gate voltage to the main follower. The main follower's drain sits on VDDA while the replica's drain sat at its own gate, so the main follower's drain conductance moved VINT with VDDA, and the cutoff moved 7 % between 3.0 V and 3.6 V. Both followers now have their drains on VDDA, and a loop sets the common gate so that the replica branch carries the reference current (a copy of the replica's NMOS, cascoded from the replica's own node so that its drain sits where the replica's does).

That copy was first a quarter-size single-finger device. With the finger-width effect of the kit and 1.5 V more drain voltage than the replica it copied, the branch current came out 37 % low at -40 C. It is now the same 8-finger device as the replica, under a cascode.

The cutoff still moved 2.6 % between 3.0 V and 3.6 V. The NMOS mirror that turns the bias current into the PMOS reference had its drain on a node that follows VDDA. It is now a self-biased cascode mirror, and Gm moves 0.25 % over the supply range at tt (a one-off operating-point sweep of the whole filter, not kept as a bench, schematic).

## Revised operating point

The replica branch is now ten b units (the integrators' gate-on-B unit) at 42 uA, and the follower XMF1 is sixteen 1.75 um fingers at 0.45 um, with XMF fifteen times it for the ladder's 638 uA at tt. At gm/ID 8 in the integrators, VINT is 1.84 V at ss_cold and the follower's gate stays 0.41 V below VDDA at 3.0 V (stab bench, schematic). At ss_hot the figures are 1.73 V and 0.55 V. The PMOS sources into G (XMPS1 to XMPS4, and the diode XMPD) are four 24/6 um fingers each, so that their saturation voltage stays near 0.24 V at the 15 uA that the bias cell gives with fast resistors at 85 C. With one finger each they were left with 0.011 V of margin at 3.0 V there, G followed VDDA, and the supply rejection fell to 26.5 dB (doc/notes/supply.md).

The reference mirror (XMI, XMO) and the loop copy XMX were the rail's main noise at OUT. In benches/blocks/ladder_noise.sp at ss_hot and code 5 the rail gave 55 uV rms in the 20 MHz range and 107 uV in the 5 MHz range (1 kHz to 15 MHz), where the VINT decoupling does less. With the gate filter XCG raised from 2.4 pF to 9.6 pF the rail gives 21 uV and 54 uV. Start-up is still 1.2 us at ss_cold and 1.5 us at ss_hot (startup bench, schematic).

## Supply rejection

Each follower now sits under an NMOS cascode of its own size (XMK over XMF, XMK1 over XMF1), each in its own isolated p-well with its bulk on its source. The cascode gates share GK, which is VDDA through 290 kOhm of rhigh and 2.4 pF (a pole near 230 kHz at tt), so the follower drains stay still at 1 MHz while the replica loop still holds VR below the pole (a loop gain of 1.6 at 1 MHz, measured in the rail as found). Both follower drains sit alike, 2.23 V at ss_cold and 3.0 V, which leaves XMF 0.39 V of drain-source voltage over VINT against a saturation voltage of 0.11 V (an operating point of the rail with the ladder as its load, one-off, schematic). XCX, 192 fF from VDDA to PX, puts a current into the cascode node of the reference mirror that cancels the ripple that the bias cell's IBR and the rail's own node P carry, both of which come from capacitance to VSSA on a PMOS mirror gate. VN is no longer the replica midpoint itself, which is now VM, but VM through 145 kOhm and 2.4 pF (a pole near 460 kHz at tt), because VN sets OUT at unity through itov. The filters and XCX draw no current. The measurements that led here and their figures are in doc/notes/supply.md.

Lengthening both followers to 1 um (fifty and 750 fingers of 1.75 um) cut their drain conductance 2.8 times but raised the supply ripple on VINT, because XMF's larger gate-drain capacitance coupled VDDA into G (path deck at ss_hot and ff_cold, schematic). A filter of 360 kOhm and 2 pF between XMI and XMO, which kept IBR's ripple off G, stopped the operating point of the whole filter at ff_cold (code 24, 1.2 V) in the psrr bench, and with 290 kOhm it converged but put three poles near 230 kHz in the start-up path. Start-up then took 6.9 us at ss_hot, and the func bench measured OUT still drifting by 45 mV in its window (a one-off copy of the func deck at ss_hot). XCX replaced that filter and VN's pole moved from 230 kHz to 460 kHz.
