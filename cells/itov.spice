.subckt itov VDDA VSSA VN S OUT IB ENH

XAMP VDDA VSSA VN S OUT IB ENH ENB tia_amp
XFB OUT S VSSA itov_fb

* disable
XMIP ENB ENH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ no static current, enh inverter
XMIN ENB ENH VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ no static current, enh inverter
XMOFF IB ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ off in operation, shunts the amplifier bias when enh is low
XMPD OUT ENB VSSA VSSA sg13_hv_nmos w=10u l=0.45u ng=2 $ off in operation, holds out within 20 mv of vssa against the full 90u copy current

* wire loads
XW1 ENB VSSA cparasitic c=3f
XW2 IB VSSA cparasitic c=3f
.ends itov
