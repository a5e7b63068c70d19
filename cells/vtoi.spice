.subckt vtoi VDDA VSSA INP INN IB IOUT

* bias
XMB0 IB IB VSSA VSSA sg13_hv_nmos w=10u l=1u ng=2 $ 10u from ib, gm/id 12, reference diode
XMB1 BP0 IB VSSA VSSA sg13_hv_nmos w=8u l=1u ng=2 $ 9.6u, feeds the pmos reference
XMB2 BC IB VSSA VSSA sg13_hv_nmos w=5u l=1u $ 5.7u, feeds the cascode gate diode
XMPB BPS BP0 VDDA VDDA sg13_hv_pmos w=30u l=1u ng=6 $ 9.6u, gm/id 11, reference for the tails
XMPBC BP0 BC BPS VDDA sg13_hv_pmos w=15u l=0.45u ng=3 $ 9.6u, holds the reference at the tails' drain voltage
XMPC BC BC VDDA VDDA sg13_hv_pmos w=2u l=2u $ 5.7u, gm/id 3, weak diode sets the tail cascode gate
XMPV VCS BP0 VDDA VDDA sg13_hv_pmos w=15u l=1u ng=3 $ 4.8u, feeds the nmos cascode stack
XMPVC VCN BC VCS VDDA sg13_hv_pmos w=10u l=0.45u ng=2 $ 4.8u, cascode for supply rejection
XMNV1 VCN VCN VCM VSSA sg13_hv_nmos w=2u l=0.45u $ 4.8u, gm/id 14, same density as the core cascodes
XMNV2 VCM VCN VSSA VSSA sg13_hv_nmos w=0.5u l=2u $ 4.8u, triode, sets the core drains near 0.43 v

* positive half
XMTP TP BP0 VDDA VDDA sg13_hv_pmos w=75u l=1u ng=15 $ 24u, gm/id 11, wide for headroom at 1.6 v common mode
XMTPC XP BC TP VDDA sg13_hv_pmos w=30u l=0.45u ng=6 $ 24u, gm/id 11, tail cascode
XM1P YP INP XP XP sg13_hv_pmos w=20u l=0.45u ng=4 $ 7.8u, gm/id 14, follower held at constant current, bulk on source
XMSP YP IB VSSA VSSA sg13_hv_nmos w=8u l=1u $ 7.8u, follower sink
XM2P DP YP VSSA VSSA sg13_hv_nmos w=6u l=0.45u ng=2 $ 16u, gm/id 13, carries the resistor current, swings 5u to 28u
XM2PC XP VCN DP VSSA sg13_hv_nmos w=6u l=0.45u ng=2 $ 16u, gm/id 14, keeps the core drain off the input swing
XMCP CP YP VSSA VSSA sg13_hv_nmos w=12u l=0.45u ng=4 $ 32u, copy at twice the core, same finger width
XMCPC PD VCN CP VSSA sg13_hv_nmos w=12u l=0.45u ng=4 $ 32u, copy cascode, same density as the core cascode
XCYP YP VSSA cap_cmim w=3u l=3u $ 14f, follower loop compensation

* negative half
XMTN TN BP0 VDDA VDDA sg13_hv_pmos w=75u l=1u ng=15 $ 24u, matches the positive tail
XMTNC XN BC TN VDDA sg13_hv_pmos w=30u l=0.45u ng=6 $ 24u, tail cascode
XM1N YN INN XN XN sg13_hv_pmos w=20u l=0.45u ng=4 $ 7.8u, matches the positive follower
XMSN YN IB VSSA VSSA sg13_hv_nmos w=8u l=1u $ 7.8u, follower sink
XM2N DN YN VSSA VSSA sg13_hv_nmos w=6u l=0.45u ng=2 $ 16u, matches the positive core
XM2NC XN VCN DN VSSA sg13_hv_nmos w=6u l=0.45u ng=2 $ 16u, core cascode
XMCN CN YN VSSA VSSA sg13_hv_nmos w=12u l=0.45u ng=4 $ 32u, copy at twice the core
XMCNC IOUT VCN CN VSSA sg13_hv_nmos w=12u l=0.45u ng=4 $ 32u, sinking half of the output
XCYN YN VSSA cap_cmim w=3u l=3u $ 14f, follower loop compensation

* degeneration
XR1 XP R1 VSSA rppd w=0.5u l=21.5u b=0 $ 11.1k, same unit as the itov feedback resistor, four set gv to its inverse
XR2 R1 R2 VSSA rppd w=0.5u l=21.5u b=0 $ 11.1k unit
XR3 R2 R3 VSSA rppd w=0.5u l=21.5u b=0 $ 11.1k unit
XR4 R3 XN VSSA rppd w=0.5u l=21.5u b=0 $ 11.1k unit

* pmos mirror of the positive copy
XMPA PA PA VDDA VDDA sg13_hv_pmos w=24u l=0.45u ng=4 $ 32u, gm/id 9, small for a fast mirror
XMPAC PD PD PA VDDA sg13_hv_pmos w=24u l=0.45u ng=4 $ 32u, gm/id 9, self-biased cascode diode
XMPO PO PA VDDA VDDA sg13_hv_pmos w=24u l=0.45u ng=4 $ 32u, sourcing half of the output
XMPOC IOUT PD PO VDDA sg13_hv_pmos w=24u l=0.45u ng=4 $ 32u, output cascode for supply rejection

* wire loads
XW1 BP0 VSSA cparasitic c=5f
XW2 BC VSSA cparasitic c=5f
XW3 BPS VSSA cparasitic c=2f
XW4 VCS VSSA cparasitic c=1f
XW5 VCN VSSA cparasitic c=5f
XW6 VCM VSSA cparasitic c=1f
XW7 TP VSSA cparasitic c=2f
XW8 XP VSSA cparasitic c=4f
XW9 YP VSSA cparasitic c=3f
XW10 DP VSSA cparasitic c=1f
XW11 CP VSSA cparasitic c=1f
XW12 PD VSSA cparasitic c=3f
XW13 TN VSSA cparasitic c=2f
XW14 XN VSSA cparasitic c=4f
XW15 YN VSSA cparasitic c=3f
XW16 DN VSSA cparasitic c=1f
XW17 CN VSSA cparasitic c=1f
XW18 PA VSSA cparasitic c=3f
XW19 PO VSSA cparasitic c=1f
XW20 R1 VSSA cparasitic c=1f
XW21 R2 VSSA cparasitic c=1f
XW22 R3 VSSA cparasitic c=1f
XW23 IB VSSA cparasitic c=3f
XW24 IOUT VSSA cparasitic c=3f
.ends vtoi
