.subckt integ A B VINT VSSA na=4 nf=2 nd=2 stretch=1.2
* node A devices repeat the short a unit (nmos 1.2u/0.6u, pmos 4.6u/0.45u), gates on B the long b unit (nmos 1.75u/1.2u, pmos 4.2u/0.8u)
* na, nf and nd are finger counts, set per integrator from its own peaks

* node A diode pair, carries iA plus the feedback current
XM1 A A VSSA VSSA sg13_hv_nmos w={na*1.2u} l=0.6u ng={na}    ; 8.1u a finger at tt, gm/id 7.6, 0.6u for flicker and area with the pole set by the pmos
XM2 A A VINT VINT sg13_hv_pmos w={na*4.6u} l=0.45u ng={na}    ; same current, gm/id 8, short so that the node-A pole stays near 1 GHz

* A to B inverter, mirror of the A pair
XM3 B A VSSA VSSA sg13_hv_nmos w={na*1.2u} l=0.6u ng={na}    ; matched to XM1
XM4 B A VINT VINT sg13_hv_pmos w={na*4.6u} l=0.45u ng={na}    ; matched to XM2

* B diode pair, holds the level of B and is cancelled by the feedback pair
XM5 B B VSSA VSSA sg13_hv_nmos w={nd*1.75u} l={1.2u*stretch} ng={nd}    ; b unit fingers made longer so that its gm plus the drain conductances at B equals the feedback gm, longer rather than narrower because that tracks over corners
XM6 B B VINT VINT sg13_hv_pmos w={nd*4.2u} l={0.8u*stretch} ng={nd}    ; as XM5

* B to A feedback pair
XM7 A B VSSA VSSA sg13_hv_nmos w={nf*1.75u} l=1.2u ng={nf}    ; 4.0u a finger at tt, gm/id 8, long for flicker and matching, its gate capacitance is part of C
XM8 A B VINT VINT sg13_hv_pmos w={nf*4.2u} l=0.8u ng={nf}    ; as XM7
.ends integ
