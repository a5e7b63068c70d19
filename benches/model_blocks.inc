* block runs for the ladder model: vtoi, each integrator and itov apart, each with the loads that the filter puts on its ports
* no block drives another: every port that a neighbour's copy drives or loads gets a replica of that copy or load
* parameters: rng and code as in the filter, vcm, and one AC selector per injection (acin, ja1, jb1, ja2, jb2, ja3, jb3, js)
* for the dc sweeps of the tone model: rhold and vhold hold VINT, rha and rhb hold every node A and B at va1 to va3
* and vb1 to vb3, kservo is integ2's servo gain; swept sources vd, ia1 to ia3, ix and vhb1 to vhb3
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/integ3.spice
.include cells/itov.spice

* supply, bias and the integrator rail as in the filter, with the filter's wire loads on the rail nodes
vvdda vdda 0 {vdd}
xbias vdda 0 vdda ibr ibv ibt bias
xrail vdda 0 vdda ibr vint vn rail
xwvint vint 0 cparasitic c=60f
* VINT is held at its DC level and stiff in AC: a unit current injected into one block alone would otherwise move
* VINT and every copy with it, while in the filter the push-pull copies leave VINT still (AC-grounding VINT in the
* whole filter moved its cutoff by 0.07 %, doc/notes/model.md)
cvint vint 0 1
vhold vinth 0 {vhold}
rhold vinth vint {rhold}
xwvn vn 0 cparasitic c=20f

* control pins at VDDA level, as the level shifters give them
vrangeh rangeh 0 {vdd*rng}
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

* the replicas run from a quiet copy of VINT, so that the rail carries the three integrators' current alone
* and the replicas' references add no noise of their own
evq vintq 0 vintf 0 1
rvq vint vintf 1meg
cvq vintf 0 1
* a b unit diode pair at the level of a node B, filtered
xqn bq bq 0 0 sg13_hv_nmos w=1.75u l=1.2u
xqp bq bq vintq vintq sg13_hv_pmos w=4.2u l=0.8u
cbq bq 0 1u

* vtoi into A1, inputs at vcm through the benches' 1 kOhm
vcm cm 0 {vcm}
vd vd 0 dc 0 ac {acin}
einp inp_src cm vd 0 0.5
einn inn_src cm vd 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k
xvtoi vdda 0 inp inn ibv iv vtoi
vpv iv a1 0

* integ1: B1 takes integ2's 10-finger copy, its copy into A2 loads integ2's A pair (6 a units)
xi1 a1 b1 l12 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ1
xw1a a1 0 cparasitic c=15f
ia1 0 a1 dc 0 ac {ja1}
ib1 0 b1 dc 0 ac {jb1}
vha1 ha1 0 {va1}
rha1 ha1 a1 {rha}
vhb1 hb1 0 {vb1}
rhb1 hb1 b1 {rhb}
xr21n b1 bq 0 0 sg13_hv_nmos w=17.5u l=1.2u ng=10
xr21p b1 bq vintq vintq sg13_hv_pmos w=42u l=0.8u ng=10
vp12 l12 l12r 0
xl12n l12r l12r 0 0 sg13_hv_nmos w=7.2u l=0.6u ng=6
xl12p l12r l12r vintq vintq sg13_hv_pmos w=27.6u l=0.45u ng=6
xw12 l12r 0 cparasitic c=15f

* integ2: A2 takes integ1's 12-finger copy, B2 integ3's 10-finger copy, its copies load integ1's B (a b unit
* diode of the copy's size) and integ3's A pair (8 a units)
xi2 a2 b2 l21 l23 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2
xw2a a2 0 cparasitic c=15f
ia2 0 a2 dc 0 ac {ja2}
ib2 0 b2 dc 0 ac {jb2}
vha2 ha2 0 {va2}
rha2 ha2 a2 {rha}
vhb2 hb2 0 {vb2}
rhb2 hb2 b2 {rhb}
xr12n a2p bs2 0 0 sg13_hv_nmos w=21u l=1.2u ng=12
xr12p a2p bs2 vintq vintq sg13_hv_pmos w=50.4u l=0.8u ng=12
vpa2 a2p a2 0
xs2n bs2 bs2 0 0 sg13_hv_nmos w=1.75u l=1.2u
xs2p bs2 bs2 vintq vintq sg13_hv_pmos w=4.2u l=0.8u
cbs2 bs2 0 1u
xr32n b2 bq 0 0 sg13_hv_nmos w=17.5u l=1.2u ng=10
xr32p b2 bq vintq vintq sg13_hv_pmos w=42u l=0.8u ng=10
vp21 l21 l21r 0
xl21n l21r l21r 0 0 sg13_hv_nmos w=17.5u l=1.2u ng=10
xl21p l21r l21r vintq vintq sg13_hv_pmos w=42u l=0.8u ng=10
vp23 l23 l23r 0
xl23n l23r l23r 0 0 sg13_hv_nmos w=9.6u l=0.6u ng=8
xl23p l23r l23r vintq vintq sg13_hv_pmos w=36.8u l=0.45u ng=8
xw23 l23r 0 cparasitic c=15f
* integ2 alone integrates any offset at B2, so a servo far below the band holds its copy into A3 at zero, as the ladder does
* in the dc sweeps the servo's current into bs2 settles at minus ix, so sweeping ix drives the copy into A3 to about
* minus ix, and the replica's current into A2 (vpa2) gives node B2's curve
hsense sense 0 vp23 1
rservo sense slow 1e6
cservo slow 0 1
gservo 0 bs2 slow 0 {kservo}
ix 0 bs2 dc 0

* integ3: A3 takes integ2's 18-finger copy, its copy into B2 loads a b unit diode of its size, its output copy drives itov
xi3 a3 b3 l32 s3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ3
xw3a a3 0 cparasitic c=15f
ia3 0 a3 dc 0 ac {ja3}
ib3 0 b3 dc 0 ac {jb3}
vha3 ha3 0 {va3}
rha3 ha3 a3 {rha}
vhb3 hb3 0 {vb3}
rhb3 hb3 b3 {rhb}
xr23n a3 bq 0 0 sg13_hv_nmos w=31.5u l=1.2u ng=18
xr23p a3 bq vintq vintq sg13_hv_pmos w=75.6u l=0.8u ng=18
vp32 l32 l32r 0
xl32n l32r l32r 0 0 sg13_hv_nmos w=17.5u l=1.2u ng=10
xl32p l32r l32r vintq vintq sg13_hv_pmos w=42u l=0.8u ng=10
vp3s s3 s 0

* itov with integ3's output copy on S and the ADC's 1 pF on OUT, enabled
xitov vdda 0 vn s out ibt vdda itov
xws s 0 cparasitic c=20f
xwo out 0 cparasitic c=20f
xcl out 0 cap_cmim w=25.8u l=25.8u
is 0 s dc 0 ac {js}
