integ2 alone: unity-gain frequency from the current into A2 to the current into integ3's A, 20 MHz range, code 16
* the node-scaled ladder asks C2 = 0.994 Gm/wc with wc = 2 pi 18.26 MHz (cells/integ2.spice), so fu = 18.26 MHz / 0.994
.param fu_target = {18.26e6/0.994}
.csparam fu_target = {fu_target}
.include cells/bias.spice
.include cells/rail.spice

* supply, bias and the integrator rail as in the filter
vvdda vdda 0 {vdd}
xbias vdda 0 vdda ibr ibv ibt bias
xrail vdda 0 vdda ibr vint vn rail

* 20 MHz range, code 16
vrange rangeh 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* input current into A2, from a source of high impedance
iin 0 a2 dc 0 ac 1
xdut a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2

* integ1's B and integ3's A, each the core's A pair
vb1 b1 b1l 0
xb1n b1l b1l 0 0 sg13_hv_nmos w=14u l=0.45u ng=8
xb1p b1l b1l vint vint sg13_hv_pmos w=48u l=0.45u ng=8
va3 a3 a3l 0
xa3n a3l a3l 0 0 sg13_hv_nmos w=14u l=0.45u ng=8
xa3p a3l a3l vint vint sg13_hv_pmos w=48u l=0.45u ng=8

.control
set noaskquit
op
echo "vint $&v(vint) V, a2 $&v(a2) V, b2 $&v(b2) V, a3 $&v(a3) V"
ac dec 200 1Meg 200Meg
let gain = mag(i(va3))
let fu = 0
meas ac fu when gain=1 fall=1
let fu_err_pct = (fu/fu_target - 1)*100
echo "fu $&fu Hz against $&fu_target Hz"
echo "fu_err_pct = $&fu_err_pct"
.endc
.end
