.subckt integ A B VINT VSSA
* every device is 8 fingers of the unit finger (nmos 1.75u, pmos 6u), since current in this kit follows finger width
* node A diode pair, carries iA plus the core current
XM1 A A VSSA VSSA sg13_hv_nmos w=14u l=0.45u ng=8    ; 42u, gm/id 12, sets the unit density
XM2 A A VINT VINT sg13_hv_pmos w=48u l=0.45u ng=8    ; 42u, gm/id 11, pmos 3.4x nmos width for equal current

* A to B inverter, mirror of the A pair
XM3 B A VSSA VSSA sg13_hv_nmos w=14u l=0.45u ng=8    ; 42u, matched to XM1
XM4 B A VINT VINT sg13_hv_pmos w=48u l=0.45u ng=8    ; 42u, matched to XM2

* B diode pair, cancelled by the feedback pair
XM5 B B VSSA VSSA sg13_hv_nmos w=13.02u l=0.45u ng=8    ; 39u, 7 % narrower fingers than XM7 to offset the drain conductances at B, set for the least ripple over mismatch in both ranges
XM6 B B VINT VINT sg13_hv_pmos w=44.64u l=0.45u ng=8    ; 39u, 7 % under XM8, as XM5

* B to A feedback pair, its gm sum is the integrator Gm
XM7 A B VSSA VSSA sg13_hv_nmos w=14u l=0.45u ng=8    ; 42u, gm/id 12, half of Gm
XM8 A B VINT VINT sg13_hv_pmos w=48u l=0.45u ng=8    ; 42u, gm/id 11, other half of Gm

XW1 A VSSA cparasitic c=8f
.ends integ
