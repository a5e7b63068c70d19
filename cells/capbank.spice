.subckt capbank TOP VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=10p cpar=0.6p tau=0.2n
Xcore TOP VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 U0 U1 U2 U3 U4 CT RG RB R0 R1 R2 R3 R4 capbank_core c={c} cpar={cpar} tau={tau}

* wire loads
XW1 U0 VSSA cparasitic c=2f
XW2 U1 VSSA cparasitic c=3f
XW3 U2 VSSA cparasitic c=4f
XW4 U3 VSSA cparasitic c=6f
XW5 U4 VSSA cparasitic c=8f
XW6 CT VSSA cparasitic c=20f
XW7 RG VSSA cparasitic c=5f
XW8 RB VSSA cparasitic c=2f
XW9 R0 VSSA cparasitic c=3f
XW10 R1 VSSA cparasitic c=4f
XW11 R2 VSSA cparasitic c=6f
XW12 R3 VSSA cparasitic c=8f
XW13 R4 VSSA cparasitic c=12f
.ends capbank
