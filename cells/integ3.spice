.subckt integ3 A3 B3 B2 S VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=8.21p cpar=0.5p
* core current x3 at full scale, inputs at half scale, so C3 = 1.012 Gm/wc
Xcore A3 B3 VINT VSSA integ
Xown B3 B3 VINT VSSA icopy fingers=4    ; 0.5, the ladder's load termination
Xto2 B3 B2 VINT VSSA icopy fingers=4    ; 0.5, x3 into integ2 B
Xout B3 S VINT VSSA icopy fingers=9    ; 1.125, x3 into the output stage, makes up the gain lost to the cores
Xbank B3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={c} cpar={cpar}
XW1 B3 VSSA cparasitic c=20f
.ends integ3
