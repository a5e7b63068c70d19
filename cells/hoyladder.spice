.subckt hoyladder VDDA VSSA DVDD INP INN OUT EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* control pins into the VDDA domain
Xlen DVDD VDDA VSSA EN ENH lshift
Xlrange DVDD VDDA VSSA RANGE RANGEH lshift
Xlt0 DVDD VDDA VSSA TRIM0 T0 lshift
Xlt1 DVDD VDDA VSSA TRIM1 T1 lshift
Xlt2 DVDD VDDA VSSA TRIM2 T2 lshift
Xlt3 DVDD VDDA VSSA TRIM3 T3 lshift
Xlt4 DVDD VDDA VSSA TRIM4 T4 lshift

* bias and integrator rail
Xbias VDDA VSSA ENH IBR IBV IBT bias
Xrail VDDA VSSA ENH IBR VINT VN rail

* signal path
Xvtoi VDDA VSSA INP INN IBV A1 vtoi
Xi1 A1 B1 A2 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 integ1
Xi2 A2 B2 B1 A3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 integ2
Xi3 A3 B3 B2 S VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 integ3
Xitov VDDA VSSA VN S OUT IBT ENH itov

* wire loads
XW1 A1 VSSA cparasitic c=15f
XW2 A2 VSSA cparasitic c=15f
XW3 A3 VSSA cparasitic c=15f
XW4 S VSSA cparasitic c=20f
XW5 VINT VSSA cparasitic c=60f
XW6 VN VSSA cparasitic c=20f
XW7 IBR VSSA cparasitic c=10f
XW8 IBV VSSA cparasitic c=10f
XW9 IBT VSSA cparasitic c=10f
XW10 ENH VSSA cparasitic c=10f
XW11 RANGEH VSSA cparasitic c=30f
XW12 T0 VSSA cparasitic c=30f
XW13 T1 VSSA cparasitic c=30f
XW14 T2 VSSA cparasitic c=30f
XW15 T3 VSSA cparasitic c=30f
XW16 T4 VSSA cparasitic c=30f
XW17 OUT VSSA cparasitic c=20f
.ends hoyladder
