.subckt rail VDDA VSSA ENH IB VINT VN
* reference into G, IB sourced in by the bias cell
XMI IX IX VSSA VSSA sg13_hv_nmos w=3.5u l=1u    ; 10u, gm/id 11, long for matching
XMIC IB IB IX VSSA sg13_hv_nmos w=3.5u l=1u    ; 10u, self-biased cascode
XMO PX IX VSSA VSSA sg13_hv_nmos w=3.5u l=1u    ; 10u, copy of XMI
XMOC P IB PX VSSA sg13_hv_nmos w=3.5u l=1u    ; 10u, cascode, P follows VDDA so XMO must not see it
XMPD P P VDDA VDDA sg13_hv_pmos w=24u l=6u    ; 10u, long so that VINT moves little with VDDA
XMPS1 G P VDDA VDDA sg13_hv_pmos w=24u l=6u    ; 10.5u into G, four copies of XMPD for 42u, under 0.25 V of headroom at ss_cold
XMPS2 G P VDDA VDDA sg13_hv_pmos w=24u l=6u    ; 10.5u, as XMPS1
XMPS3 G P VDDA VDDA sg13_hv_pmos w=24u l=6u    ; 10.5u, as XMPS1
XMPS4 G P VDDA VDDA sg13_hv_pmos w=24u l=6u    ; 10.5u, as XMPS1

* replica of one integrator branch under a replica follower, both followers with their drains on VDDA
XMF1 VDDA G VR VR sg13_hv_nmos w=28u l=0.45u ng=16    ; 42u, gm/id 15, bulk on source as in its isolated p-well
XMR2 VN VN VR VR sg13_hv_pmos w=42u l=0.8u ng=10    ; 42u, ten fingers of the b unit that sets Gm
XMR1 VN VN VSSA VSSA sg13_hv_nmos w=17.5u l=1.2u ng=10    ; 42u, ten fingers of the b unit

* G settles where the replica current equals the reference
XMX GX VN VSSA VSSA sg13_hv_nmos w=17.5u l=1.2u ng=10    ; 42u, copy of XMR1, closes the loop on G
XMC G VR GX VSSA sg13_hv_nmos w=17.5u l=1.2u ng=10    ; 42u, cascode from VR holds XMX's drain near VN so it copies XMR1

* follower for every integrator branch
XMF VDDA G VINT VINT sg13_hv_nmos w=420u l=0.45u ng=240    ; 630u, 15x XMF1 in its own finger for the ladder's 15 replica currents

* off state
XMEN ENB ENH VSSA VSSA sg13_hv_nmos w=1u l=0.45u    ; static inverter
XMEP ENB ENH VDDA VDDA sg13_hv_pmos w=2u l=0.45u    ; static inverter
XMOFF G ENB VSSA VSSA sg13_hv_nmos w=4u l=0.45u    ; drops VINT when the bias is off

* decoupling and loop compensation
XCG G VSSA cap_cmim w=80u l=80u    ; 9.6 pF, dominant pole of the replica loop, sets how much of the reference noise reaches VINT
XCV VINT VSSA cap_cmim w=150u l=150u    ; 34 pF, holds VINT against the branches' signal current
XCN VN VSSA cap_cmim w=30u l=30u    ; 1.35 pF, quiets VN for the output stage

XW1 P VSSA cparasitic c=3f
XW2 G VSSA cparasitic c=5f
XW3 VR VSSA cparasitic c=3f
XW4 ENB VSSA cparasitic c=2f
XW5 GX VSSA cparasitic c=2f
XW6 IX VSSA cparasitic c=2f
XW7 PX VSSA cparasitic c=2f
.ends rail
