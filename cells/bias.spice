.subckt bias_res TOP MID BOT VSSA
* rppd to rhigh is 14.8 to 1 in resistance at 27 C, which levels the series value at -40 and 85 C
XRP1 TOP R1 VSSA rppd w=2u l=44.9u b=0    ; 5.9k, a quarter of the rppd share, 2u wide for matching
XRP2 R1 R2 VSSA rppd w=2u l=44.9u b=0    ; 5.9k
XRP3 R2 R3 VSSA rppd w=2u l=44.9u b=0    ; 5.9k
XRP4 R3 MID VSSA rppd w=2u l=44.9u b=0    ; 5.9k
XRH MID BOT VSSA rhigh w=4u l=4.4u b=0    ; 1.59k, cancels the rppd drift

XW1 R1 VSSA cparasitic c=4f
XW2 R2 VSSA cparasitic c=4f
XW3 R3 VSSA cparasitic c=4f
.ends bias_res

.subckt bias VDDA VSSA ENH IBR IBV IBT
* core pmos mirror, 4 to 1, cascoded by PC
XMPA PA PB VDDA VDDA sg13_hv_pmos w=56u l=2u ng=16    ; 40u, gm/id 6, sixteen fingers of the output mirror's 3.5u
XMPB PM PB VDDA VDDA sg13_hv_pmos w=14u l=2u ng=4    ; 10u, gm/id 6, diode side, same four fingers as each output
XMCA NB PC PA VDDA sg13_hv_pmos w=56u l=0.45u ng=16    ; 40u, gm/id 12, cascode
XMCB PB PC PM VDDA sg13_hv_pmos w=14u l=0.45u ng=4    ; 10u, gm/id 12, cascode, low-voltage diode with XMPB

* core nmos pair, density 32 to 1, cascoded by NC
XMNC NB NC NA VSSA sg13_hv_nmos w=28u l=2u ng=16    ; 40u, gm/id 7.5, long cascode like XMND
XMNA NA NB VSSA VSSA sg13_hv_nmos w=17.5u l=1.2u ng=10    ; 40u, gm/id 8, ten fingers of the integrators' b unit at their density so Gm tracks 1/r
XMND PB NC NM VSSA sg13_hv_nmos w=28u l=2u ng=16    ; 10u, gm/id 13, long so that PB following VDDA moves the core under 0.3 %/V
XMNB NM NB RS RS sg13_hv_nmos w=140u l=1.2u ng=80    ; 10u, eight times XMNA, bulk on source in its isolated p-well
XR RS RM VSSA VSSA bias_res    ; 25k, 250 mv at 10u, gm of XMNA is about 7.9/r

* cascode bias
XMPN NC PB VDDA VDDA sg13_hv_pmos w=3.5u l=2u    ; 2.5u, gm/id 6, no cascode so NC rises before PC
XMNN NC NC VSSA VSSA sg13_hv_nmos w=0.75u l=5.5u    ; 2.5u, gm/id 3, NC about 0.5 v above NB
XMNP NP NB VSSA VSSA sg13_hv_nmos w=1.1u l=1.2u    ; 2.5u, gm/id 8, one narrow b unit finger at the density of XMNA
XMNQ PC NC NP VSSA sg13_hv_nmos w=0.875u l=0.45u    ; 2.5u, gm/id 13, cascode
XMPP PC PC VDDA VDDA sg13_hv_pmos w=0.6u l=2.5u    ; 2.5u, gm/id 2.5, PC about 0.5 v below PB

* outputs, 10u each
XMOR OR PB VDDA VDDA sg13_hv_pmos w=14u l=2u ng=4    ; 10u, gm/id 6, copy of XMPB
XMQR IBR PC OR VDDA sg13_hv_pmos w=14u l=0.45u ng=4    ; 10u, gm/id 12, cascode
XMOV OV PB VDDA VDDA sg13_hv_pmos w=14u l=2u ng=4    ; 10u, gm/id 6, copy of XMPB
XMQV IBV PC OV VDDA sg13_hv_pmos w=14u l=0.45u ng=4    ; 10u, gm/id 12, cascode
XMOT OT PB VDDA VDDA sg13_hv_pmos w=14u l=2u ng=4    ; 10u, gm/id 6, copy of XMPB
XMQT IBT PC OT VDDA sg13_hv_pmos w=14u l=0.45u ng=4    ; 10u, gm/id 12, cascode

* start-up
XMSU SM ENB VDDA VDDA sg13_hv_pmos w=0.3u l=50u    ; 0.3u, weak pull-up of ST, enabled by ENB
XMSV ST VSSA SM VDDA sg13_hv_pmos w=0.3u l=50u    ; second half, gate on VSSA so the enable edge does not couple into ST
XMSD ST NB VSSA VSSA sg13_hv_nmos w=1.75u l=1.2u    ; 0.3u in triode, one finger of XMNA, holds ST low when running
XMSK PB ST VSSA VSSA sg13_hv_nmos w=0.3u l=2u    ; off when running, pulls PB down from the zero state
XMSC PC ST VSSA VSSA sg13_hv_nmos w=0.3u l=2u    ; off when running, opens the pmos cascodes from the zero state
XMSN VDDA ST NC VSSA sg13_hv_nmos w=0.3u l=2u    ; off when running, follower that lifts NC from the zero state so the nmos cascodes conduct before NB ends the kick

* enable
XMIN ENB ENH VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    ; inverter, no static current
XMIP ENB ENH VDDA VDDA sg13_hv_pmos w=1u l=0.45u    ; inverter
XMXN NB ENB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    ; off-state clamp
XMXC NC ENB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    ; off-state clamp
XMXS ST ENB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    ; off-state clamp
XMXP PB ENH VDDA VDDA sg13_hv_pmos w=1u l=0.45u    ; off-state clamp
XMXQ PC ENH VDDA VDDA sg13_hv_pmos w=1u l=0.45u    ; off-state clamp

XW1 PB VSSA cparasitic c=15f
XW2 PC VSSA cparasitic c=12f
XW3 NB VSSA cparasitic c=10f
XW4 NC VSSA cparasitic c=6f
XW5 PA VSSA cparasitic c=3f
XW6 PM VSSA cparasitic c=1f
XW7 NA VSSA cparasitic c=2f
XW8 NM VSSA cparasitic c=3f
XW9 RS VSSA cparasitic c=6f
XW10 RM VSSA cparasitic c=1f
XW11 NP VSSA cparasitic c=1f
XW12 OR VSSA cparasitic c=2f
XW13 OV VSSA cparasitic c=2f
XW14 OT VSSA cparasitic c=2f
XW15 SM VSSA cparasitic c=1f
XW16 ST VSSA cparasitic c=2f
XW17 ENB VSSA cparasitic c=3f
.ends bias
