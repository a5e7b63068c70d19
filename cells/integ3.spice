.subckt integ3 A3 B3 B2 S VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=10.29p cpar=0.735p tau=0.36n
* inputs at 1.8 times the scale of Is, and S gets twice x3 for 0 dB, so C3 = 0.9 g3 times the gm of the output copy over wc
Xcore A3 B3 VINT VSSA integ na=8 nf=1 nd=1 stretch=1.35    ; A side 65u for 1.8 x2 plus feedback, 175u peak at full scale
Xown B3 B3 VINT VSSA icopy fingers=9    ; 36u, 1.8 x3 at 81u peak, the ladder's load termination
Xto2 B3 B2 VINT VSSA icopy fingers=10    ; 40u, twice x3 into integ2 B, 90u peak
Xout B3 S VINT VSSA icopy fingers=10    ; 40u, twice x3 into the output stage, 90u peak at full scale
Xbank B3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={c} cpar={cpar} tau={tau}    ; zero of 0.36 ns, the best fixed value over the corners beside integ2's 0.2 ns
XMBAL VINT B3 VSSA VSSA sg13_hv_nmos w=17.5u l=1.2u ng=10    ; 40u, nmos half of Xout with its drain on VINT, returns the signal current that Xout's pmos draws from VINT for S, 55 fF in cpar
XW1 A3 VSSA cparasitic c=8f
XW2 B3 VSSA cparasitic c=20f
.ends integ3
