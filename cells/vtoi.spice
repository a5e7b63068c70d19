.subckt vtoi VDDA VSSA INP INN IB IOUT

* bias from ib
XMB0 IB IB VSSA VSSA sg13_hv_nmos w=8u l=5u ng=4 $ 10u from ib, gm/id 5, long so the follower sinks are quiet
XMB1 BI IB VSSA VSSA sg13_hv_nmos w=2u l=5u $ 2.5u, one finger of xmb0
XMPI BI BI VDDA VDDA sg13_hv_pmos w=2u l=2u $ 2.5u, gm/id 5, diode for the load of xmr1
XMPL RA BI VDDA VDDA sg13_hv_pmos w=2u l=2u $ 2.5u, load of xmr1

* tail reference
* the tail is set by the vgs of xmr1 across 15 degeneration units rather than by ib, so it follows the
* full-scale resistor current and keeps the cores on at every corner
XMR1 RA RB VSSA VSSA sg13_hv_nmos w=2u l=3u $ 2.5u, gm/id 6.5, its vgs sets the reference, length chosen so the core margin is equal hot and cold
XMR2 BPC RA RB VSSA sg13_hv_nmos w=4u l=1u $ 10.3u, gm/id 8, follower onto the resistor
XRR1 RB R1 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit, 84k in all
XRR2 R1 R2 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR3 R2 R3 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR4 R3 R4 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR5 R4 R5 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR6 R5 R6 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR7 R6 R7 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR8 R7 R8 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR9 R8 R9 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR10 R9 R10 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR11 R10 R11 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR12 R11 R12 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR13 R12 R13 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR14 R13 R14 VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XRR15 R14 RZ VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XMSW RZ IB VSSA VSSA sg13_hv_nmos w=20u l=0.45u ng=4 $ 10.3u, 0.4k in triode, opens the reference when ib is off, or the loop would hold itself on
XMPB BP0 BP0 VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=2 $ 10.3u, gm/id 10, two fingers of the tail
XMPBC BPC BPC BP0 VDDA sg13_hv_pmos w=14u l=0.45u ng=2 $ 10.3u, gm/id 11, sets the mirror cascode gates
XMPV VCN BP0 VDDA VDDA sg13_hv_pmos w=5u l=0.45u $ 5.5u, one tail finger, feeds the nmos cascode stack
XMNV1 VCN VCN VCM VSSA sg13_hv_nmos w=1.5u l=0.45u $ 5.5u, gm/id 12, same density as the core cascodes
XMNV2 VCM VCN VSSA VSSA sg13_hv_nmos w=0.5u l=2.6u $ 5.5u, triode, sets the core drains near 0.52 v, where thd is least

* one tail into the middle of the degeneration, so its noise and ripple are common mode
XMT M BP0 VDDA VDDA sg13_hv_pmos w=110u l=0.45u ng=22 $ 115u, gm/id 10, short and wide, it keeps 0.27 v at 1.6 v common mode and ss_cold
XRP M XP VSSA rppd w=1u l=21.5u b=0 $ 5.6k, the width of the itov feedback resistor, so gain tracks
XRN M XN VSSA rppd w=1u l=21.5u b=0 $ 5.6k unit
XCD XP XN cap_cmim w=4u l=4u $ 25f, a zero near 570 mhz that offsets the mirror's lag at 20 mhz

* positive half
XM1P YP INP XP XP sg13_hv_pmos w=16u l=0.45u ng=4 $ 5u, gm/id 15, follower held at constant current, bulk on source
XMSP YP IB VSSA VSSA sg13_hv_nmos w=4u l=5u ng=2 $ 5u, two fingers of xmb0, follower sink
XM2P DP YP VSSA VSSA sg13_hv_nmos w=12u l=0.6u ng=4 $ 52u, gm/id 9, carries the resistor current, swings 7u to 97u, l=0.6u for flicker against follower loop speed
XM2PC XP VCN DP VSSA sg13_hv_nmos w=16u l=0.45u ng=4 $ 52u, gm/id 12, keeps the core drain off the input swing
XMCP CP YP VSSA VSSA sg13_hv_nmos w=12u l=0.6u ng=4 $ 52u, 1x copy of the core
XMCPC PD VCN CP VSSA sg13_hv_nmos w=16u l=0.45u ng=4 $ 52u, copy cascode, same as the core cascode

* negative half
XM1N YN INN XN XN sg13_hv_pmos w=16u l=0.45u ng=4 $ 5u, matches the positive follower
XMSN YN IB VSSA VSSA sg13_hv_nmos w=4u l=5u ng=2 $ 5u, follower sink
XM2N DN YN VSSA VSSA sg13_hv_nmos w=12u l=0.6u ng=4 $ 52u, matches the positive core
XM2NC XN VCN DN VSSA sg13_hv_nmos w=16u l=0.45u ng=4 $ 52u, core cascode
XMCN CN YN VSSA VSSA sg13_hv_nmos w=12u l=0.6u ng=4 $ 52u, 1x copy, sinking half of the output
XMCNC IOUT VCN CN VSSA sg13_hv_nmos w=16u l=0.45u ng=4 $ 52u, copy cascode

* pmos mirror of the positive copy
XMPA PS PD VDDA VDDA sg13_hv_pmos w=14u l=0.45u ng=4 $ 52u, gm/id 6, strong inversion for a fast mirror pole
XMPAC PD BPC PS VDDA sg13_hv_pmos w=28u l=0.45u ng=4 $ 52u, gm/id 7, its gate is kept off the signal node
XMPO PO PD VDDA VDDA sg13_hv_pmos w=14u l=0.45u ng=4 $ 52u, sourcing half of the output
XMPOC IOUT BPC PO VDDA sg13_hv_pmos w=28u l=0.45u ng=4 $ 52u, output cascode for supply rejection

* wire loads
XW1 BP0 VSSA cparasitic c=5f
XW21 BPC VSSA cparasitic c=4f
XW2 M VSSA cparasitic c=4f
XW3 VCN VSSA cparasitic c=5f
XW4 VCM VSSA cparasitic c=1f
XW5 XP VSSA cparasitic c=4f
XW6 YP VSSA cparasitic c=3f
XW7 DP VSSA cparasitic c=1f
XW8 CP VSSA cparasitic c=1f
XW9 PD VSSA cparasitic c=3f
XW10 XN VSSA cparasitic c=4f
XW11 YN VSSA cparasitic c=3f
XW12 DN VSSA cparasitic c=1f
XW13 CN VSSA cparasitic c=1f
XW14 PS VSSA cparasitic c=1f
XW15 PO VSSA cparasitic c=1f
XW16 IB VSSA cparasitic c=3f
XW17 IOUT VSSA cparasitic c=3f
XW18 BI VSSA cparasitic c=2f
XW19 RA VSSA cparasitic c=2f
XW20 RB VSSA cparasitic c=3f
XW22 RZ VSSA cparasitic c=2f
.ends vtoi
