.subckt integ2 A2 B2 B1 A3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=11.23p cpar=1.04p
* inputs at twice the scale of Is, so C2 = 2 g2 times the gm of the copy into integ1 over wc
Xcore A2 B2 VINT VSSA integ na=6 nf=2 nd=2 stretch=1.13    ; A side 49u for twice x1 plus feedback, 125u peak at full scale
Xto1 B2 B1 VINT VSSA icopy fingers=10    ; 40u, x2 into integ1 B at 94u peak
Xto3 B2 A3 VINT VSSA icopy fingers=18    ; 72u, 1.8 x2 into integ3 A, 169u peak
Xbank B2 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 U0 U1 U2 U3 U4 CT RG RB R0 R1 R2 R3 R4 capbank_core c={c} cpar={cpar}
.ends integ2
