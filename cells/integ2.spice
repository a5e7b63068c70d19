.subckt integ2 A2 B2 B1 A3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=8.01p cpar=0.5p
* node-scaled: core current x2/2 and inputs at half scale, so C2 = 0.994 Gm/wc
Xcore A2 B2 VINT VSSA integ
Xto1 B2 B1 VINT VSSA icopy fingers=8    ; 1.0, x2 into integ1 B
Xto3 B2 A3 VINT VSSA icopy fingers=8    ; 1.0, x2 into integ3 A
Xbank B2 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={c} cpar={cpar}
XW1 B2 VSSA cparasitic c=20f
.ends integ2
