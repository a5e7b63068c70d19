.subckt rail VDDA VSSA ENH IB VINT VN
* reference into G, IB sourced in by the bias cell
XMI IX IX VSSA VSSA sg13_hv_nmos w=3.5u l=1u    ; 10u, gm/id 11, long for matching
XMIC IB IB IX VSSA sg13_hv_nmos w=3.5u l=1u    ; 10u, self-biased cascode
XMO PX IX VSSA VSSA sg13_hv_nmos w=3.5u l=1u    ; 10u, copy of XMI
XMOC P IB PX VSSA sg13_hv_nmos w=3.5u l=1u    ; 10u, cascode, P follows VDDA so XMO must not see it
XCX VDDA PX cap_cmim w=11.3u l=11.3u    ; 192 fF, its current cancels the bias cell's ripple in IB and the charging current of P, most of it the gate overlap of XMPS
XMPD P P VDDA VDDA sg13_hv_pmos w=96u l=6u ng=4    ; 10u, four 24u fingers, long so that VINT moves little with VDDA
XMPS1 G P VDDA VDDA sg13_hv_pmos w=96u l=6u ng=4    ; 10.5u into G, four copies of XMPD for 42u, vdsat 0.23 V at 15u so that 0.40 V of headroom at ss_bcs_hot keeps it saturated
XMPS2 G P VDDA VDDA sg13_hv_pmos w=96u l=6u ng=4    ; 10.5u, as XMPS1
XMPS3 G P VDDA VDDA sg13_hv_pmos w=96u l=6u ng=4    ; 10.5u, as XMPS1
XMPS4 G P VDDA VDDA sg13_hv_pmos w=96u l=6u ng=4    ; 10.5u, as XMPS1

* replica of one integrator branch under a replica follower, each follower under a cascode whose gate is VDDA filtered
XMK1 VDDA GK DF1 DF1 sg13_hv_nmos w=28u l=0.45u ng=16    ; 42u, as XMF1 so that both drains sit alike, bulk on source in its own isolated p-well
XMF1 DF1 G VR VR sg13_hv_nmos w=28u l=0.45u ng=16    ; 42u, gm/id 15, bulk on source as in its isolated p-well
XMR2 VM VM VR VR sg13_hv_pmos w=42u l=0.8u ng=10    ; 42u, ten fingers of the b unit that sets Gm
XMR1 VM VM VSSA VSSA sg13_hv_nmos w=17.5u l=1.2u ng=10    ; 42u, ten fingers of the b unit

* G settles where the replica current equals the reference
XMX GX VM VSSA VSSA sg13_hv_nmos w=17.5u l=1.2u ng=10    ; 42u, copy of XMR1, closes the loop on G
XMC G VR GX VSSA sg13_hv_nmos w=17.5u l=1.2u ng=10    ; 42u, cascode from VR holds XMX's drain near VM so it copies XMR1

* follower for every integrator branch
XMK VDDA GK DF DF sg13_hv_nmos w=420u l=0.45u ng=240    ; 630u, as XMF, keeps XMF's drain 0.39 V above VINT at ss_cold, bulk on source in its own isolated p-well
XMF DF G VINT VINT sg13_hv_nmos w=420u l=0.45u ng=240    ; 630u, 15x XMF1 in its own finger for the ladder's 15 replica currents

* off state
XMEN ENB ENH VSSA VSSA sg13_hv_nmos w=1u l=0.45u    ; static inverter
XMEP ENB ENH VDDA VDDA sg13_hv_pmos w=2u l=0.45u    ; static inverter
XMOFF G ENB VSSA VSSA sg13_hv_nmos w=4u l=0.45u    ; drops VINT when the bias is off

* decoupling and loop compensation
XCG G VSSA cap_cmim w=80u l=80u    ; 9.6 pF, dominant pole of the replica loop, sets how much of the reference noise reaches VINT
XCV VINT VSSA cap_cmim w=150u l=150u    ; 34 pF, holds VINT against the branches' signal current

* supply filters
* the follower drains see VDDA only below the cascode gate's pole, where the loop still holds VR. VN sets OUT at
* unity through itov, so it leaves the replica through its own pole.
XRK VDDA GK VSSA rhigh w=0.5u l=90u b=0    ; 290k, pole near 230 kHz with XCK
XCK GK VSSA cap_cmim w=40u l=40u    ; 2.4 pF
XRN VM VN VSSA rhigh w=0.5u l=45u b=0    ; 145k, pole near 460 kHz with XCN
XCN VN VSSA cap_cmim w=40u l=40u    ; 2.4 pF

XW1 P VSSA cparasitic c=3f
XW2 G VSSA cparasitic c=5f
XW3 VR VSSA cparasitic c=3f
XW4 ENB VSSA cparasitic c=2f
XW5 GX VSSA cparasitic c=2f
XW6 IX VSSA cparasitic c=2f
XW7 PX VSSA cparasitic c=2f
XW8 VM VSSA cparasitic c=3f
XW9 GK VSSA cparasitic c=3f
XW10 DF VSSA cparasitic c=10f
XW11 DF1 VSSA cparasitic c=3f
.ends rail
