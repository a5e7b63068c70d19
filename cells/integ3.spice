.subckt integ3 A3 B3 B2 S VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=16.21p cpar=1.05p tau=0.1n tm=0.28n
* inputs at 1.8 times the scale of Is, and S gets twice x3 for 0 dB, so C3 = 0.9 g3 times the gm of the output copy over wc
* c is 5 % above that to correct the element values, which the drawn integ2's parasitics, the node-A mirrors and the rounded own copy shift (doc/notes/ripple.md)
* node B scaled up 1.5 times (every copy, XMBAL and the bank), because its swing makes most of the second harmonic at full scale
Xcore A3 B3 VINT VSSA integ na=8 nf=1 nd=1 stretch=1.35    ; A side 65u for 1.8 x2 plus feedback, 175u peak at full scale
Xown B3 B3 VINT VSSA icopy fingers=14    ; 56u, the ladder's load termination, 14 for 13.5 so 3.7 % strong
Xto2 B3 B2 VINT VSSA icopy fingers=15    ; 60u, twice x3 into integ2 B, 90u peak
Xout B3 S VINT VSSA icopy fingers=15    ; 60u, twice x3 into the output stage, 90u peak at full scale
Xbank B3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={c} cpar={cpar} tau={tau} tm={tm}    ; zero of 0.1 ns in rppd and 0.28 ns at tt in a triode that follows the delays over temperature and process
XMBAL VINT B3 VSSA VSSA sg13_hv_nmos w=26.25u l=1.2u ng=15    ; 60u, nmos half of Xout with its drain on VINT, returns the signal current that Xout's pmos draws from VINT for S, 83 fF in cpar
XW1 A3 VSSA cparasitic c=8f
XW2 B3 VSSA cparasitic c=20f
.ends integ3
