# Integrator rail

The first rail fed a diode-connected follower replica from a PMOS source and copied its gate voltage to the main follower. The main follower's drain sits on VDDA while the replica's drain sat at its own gate, so the main follower's drain conductance moved VINT with VDDA, and the cutoff moved 7 % between 3.0 V and 3.6 V. Both followers now have their drains on VDDA, and a loop sets the common gate so that the replica branch carries the reference current (a copy of the replica's NMOS, cascoded from the replica's own node so that its drain sits where the replica's does).

That copy was first a quarter-size single-finger device. With the finger-width effect of the kit and 1.5 V more drain voltage than the replica it copied, the branch current came out 37 % low at -40 C. It is now the same 8-finger device as the replica, under a cascode.

The cutoff still moved 2.6 % between 3.0 V and 3.6 V. The NMOS mirror that turns the bias current into the PMOS reference had its drain on a node that follows VDDA. It is now a self-biased cascode mirror, and Gm moves 0.25 % over the supply range at tt (a one-off operating-point sweep of the whole filter, not kept as a bench, schematic).
