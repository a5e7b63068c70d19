.subckt tia_amp VDDA VSSA INP INM OUT IB

* bias
XMB0 IB IB VSSA VSSA sg13_hv_nmos w=10u l=1u ng=2 $ 10u from ib, gm/id 12, reference diode
XMB1 BP0 IB VSSA VSSA sg13_hv_nmos w=4.2u l=1u $ 5u, feeds the pmos reference
XMB2 BC IB VSSA VSSA sg13_hv_nmos w=2.5u l=1u $ 3u, feeds the cascode gate diode
XMPB BPS BP0 VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u $ 5u, gm/id 8, reference for every pmos source, strong inversion for matching
XMPBC BP0 BC BPS VDDA sg13_hv_pmos w=2.5u l=0.45u $ 5u, holds the reference at the sources' drain voltage
XMPC BC BC VDDA VDDA sg13_hv_pmos w=0.5u l=2u $ 3u, gm/id 2, weak diode sets the cascode gates
XMPV VCS BP0 VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u $ 5u, feeds the nmos cascode gate
XMPVC VCN BC VCS VDDA sg13_hv_pmos w=2.5u l=0.45u $ 5u, cascode for supply rejection
XMNV1 VCN VCN VCM VSSA sg13_hv_nmos w=3u l=0.45u $ 5u, gm/id 16, near the density of the mirror cascodes
XMNV2 VCM VCN VSSA VSSA sg13_hv_nmos w=0.5u l=2u $ 5u, triode, sets the mirror drains near 0.43 v

* input stage
XMT TS BP0 VDDA VDDA sg13_hv_pmos w=12.5u l=0.45u ng=5 $ 25u, gm/id 8, tail
XMTC TAIL BC TS VDDA sg13_hv_pmos w=12.5u l=0.45u ng=5 $ 25u, tail cascode for supply rejection
XM1A X1 INP TAIL TAIL sg13_hv_pmos w=10u l=0.45u ng=2 $ 12.5u, gm/id 9, small to keep the summing node capacitance low
XM1B XD INM TAIL TAIL sg13_hv_pmos w=10u l=0.45u ng=2 $ 12.5u, matches m1a
XM4B XD VCN CB VSSA sg13_hv_nmos w=8u l=0.45u ng=2 $ 12.5u, gm/id 16, mirror cascode
XM4A X1 VCN CA VSSA sg13_hv_nmos w=8u l=0.45u ng=2 $ 12.5u, gm/id 16, cascode, its source takes the compensation current
XM3B CB XD VSSA VSSA sg13_hv_nmos w=4u l=0.45u $ 12.5u, gm/id 12, low-voltage cascode mirror input
XM3A CA XD VSSA VSSA sg13_hv_nmos w=4u l=0.45u $ 12.5u, mirror output

* output stage
XM5 OUT X1 VSSA VSSA sg13_hv_nmos w=48u l=0.45u ng=12 $ 140u, gm/id 12, output device, swings 95u to 185u
XM6 OS BP0 VDDA VDDA sg13_hv_pmos w=70u l=0.45u ng=28 $ 140u, gm/id 8, output source
XM6C OUT BC OS VDDA sg13_hv_pmos w=70u l=0.45u ng=28 $ 140u, output source cascode

* compensation into the cascode source
XCC CA OUT cap_cmim w=10u l=10u $ 150f, sets the unity-gain frequency with the pair gm

* wire loads
XW1 BP0 VSSA cparasitic c=5f
XW2 BC VSSA cparasitic c=5f
XW3 BPS VSSA cparasitic c=1f
XW4 TS VSSA cparasitic c=1f
XW5 TAIL VSSA cparasitic c=3f
XW6 X1 VSSA cparasitic c=4f
XW7 XD VSSA cparasitic c=2f
XW8 OS VSSA cparasitic c=2f
XW9 CA VSSA cparasitic c=2f
XW10 CB VSSA cparasitic c=1f
XW11 VCN VSSA cparasitic c=3f
XW12 VCM VSSA cparasitic c=1f
XW13 VCS VSSA cparasitic c=1f
.ends tia_amp
