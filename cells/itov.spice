.subckt itov VDDA VSSA VN S OUT IB ENH

XAMP VDDA VSSA VN S OUT IB tia_amp
XRF OUT S VSSA rppd w=0.5u l=21.5u b=0 $ 11.1k, the vtoi degeneration unit, so gain tracks
XCF OUT S cap_cmim w=4.1u l=4.1u $ 26f, sets the closed-loop bandwidth

* disable
XMIP ENB ENH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ no static current, enh inverter
XMIN ENB ENH VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ no static current, enh inverter
XMOFF IB ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ off in operation, shunts the amplifier bias when enh is low
XMPD OUT ENB VSSA VSSA sg13_hv_nmos w=4u l=0.45u $ off in operation, holds out within 20 mv of vssa against the full copy current

* wire loads
XW1 ENB VSSA cparasitic c=3f
XW2 IB VSSA cparasitic c=3f
.ends itov
