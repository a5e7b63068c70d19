.subckt integ1 A1 B1 A2 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=10.23p cpar=0.6p
* node-scaled: core current x1/1.25 and inputs at half scale, so C1 = 1.265 Gm/wc
Xcore A1 B1 VINT VSSA integ
Xown B1 B1 VINT VSSA icopy fingers=5    ; 0.625, the ladder's source termination
Xto2 B1 A2 VINT VSSA icopy fingers=5    ; 0.625, x1 into integ2 A
Xbank B1 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={c} cpar={cpar}
XW1 B1 VSSA cparasitic c=20f
.ends integ1
