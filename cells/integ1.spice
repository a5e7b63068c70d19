.subckt integ1 A1 B1 A2 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=7.17p cpar=0.5p tau=0.1n tm=0.28n
* B1 at the scale of Is, x1 into integ2 at twice that, so C1 = g1 times the gm of the own copy over wc
* c is 4.5 % above that to correct the element values, which the drawn integ2's parasitics and the node-A mirrors shift (doc/notes/ripple.md)
Xcore A1 B1 VINT VSSA integ na=5 nf=1 nd=1 stretch=1.27    ; A side 41u for Is plus feedback, 100u peak at full scale
Xown B1 B1 VINT VSSA icopy fingers=6    ; 24u, x1 at 58u peak, the ladder's source termination
Xto2 B1 A2 VINT VSSA icopy fingers=12    ; 48u, twice x1 into integ2 A, 115u peak
Xbank B1 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={c} cpar={cpar} tau={tau} tm={tm}    ; zero of 0.1 ns in rppd and 0.28 ns at tt in a triode that follows the delays over temperature and process
XMBAL VINT A1 VSSA VSSA sg13_hv_nmos w=6u l=0.6u ng=5    ; 41u, nmos half of the A pair with its drain on VINT, draws the signal current that Is takes from VINT through the A pair's pmos
XW1 A1 VSSA cparasitic c=8f
XW2 B1 VSSA cparasitic c=20f
.ends integ1
