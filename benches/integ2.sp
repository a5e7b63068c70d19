integ2 alone: unity-gain frequency and DC current gain from A2 to its copy into integ3's A, 20 MHz range, code 16
* wc = 2 pi 18.26 MHz, and integ2's node B works at twice the Is scale, so C2 = 2 g2 gm_to1 / wc with g2 = 0.9941
* the copy into integ3 is 1.8 times the copy into integ1, so fu = 18.26 MHz x 1.8 / (2 x 0.9941) = 16.53 MHz
.param fu_target = {18.26e6*1.8/(2*0.9941)}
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

xdut a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2

* integ1's copy into A2, 12 b units, driven from a b unit pair that takes the input current
iin 0 bsrc dc 0 ac 1
xsn bsrc bsrc 0 0 sg13_hv_nmos w=1.75u l=1.2u
xsp bsrc bsrc vint vint sg13_hv_pmos w=4.2u l=0.8u
xcn a2s bsrc 0 0 sg13_hv_nmos w=21u l=1.2u ng=12
xcp a2s bsrc vint vint sg13_hv_pmos w=50.4u l=0.8u ng=12
va2 a2s a2 0

* integ2 alone integrates any offset at B2, so a servo far below the band holds the current into A3 at zero, as the ladder does
hsense sense 0 va3 1
rservo sense slow 1e6
cservo slow 0 1
gservo 0 bsrc slow 0 1

* integ3's copy into B2, 10 b units from a quiet b unit pair
xqn bq bq 0 0 sg13_hv_nmos w=1.75u l=1.2u
xqp bq bq vint vint sg13_hv_pmos w=4.2u l=0.8u
xln b2 bq 0 0 sg13_hv_nmos w=17.5u l=1.2u ng=10
xlp b2 bq vint vint sg13_hv_pmos w=42u l=0.8u ng=10

* integ1's B as a b unit diode pair of the copy's size
xb1n b1 b1 0 0 sg13_hv_nmos w=17.5u l=1.2u ng=10
xb1p b1 b1 vint vint sg13_hv_pmos w=42u l=0.8u ng=10

* integ3's A pair, 8 a units
va3 a3 a3l 0
xa3n a3l a3l 0 0 sg13_hv_nmos w=9.6u l=0.6u ng=8
xa3p a3l a3l vint vint sg13_hv_pmos w=36.8u l=0.45u ng=8

.control
set noaskquit
op
echo "vint $&v(vint) V, a2 $&v(a2) V, b2 $&v(b2) V, b1 $&v(b1) V, a3 $&v(a3) V"

* loss at DC, signed against the integrating band, where the gain lags by 90 degrees
ac lin 1 1 1
let dc_gain = real(i(va3)/i(va2))
set dc_gain = "$&dc_gain"
ac lin 1 1Meg 1Meg
let lag = imag(i(va3)/i(va2))
let gain_dc_integ2 = -($dc_gain)*lag/abs(lag)
let loss_integ2_pct = 100*0.9/gain_dc_integ2
echo "gain_dc_integ2 = $&gain_dc_integ2"
echo "loss_integ2_pct = $&loss_integ2_pct"

ac dec 200 1Meg 200Meg
let gain = mag(i(va3)/i(va2))
let fu = 0
meas ac fu when gain=1 fall=1
let fu_err_pct = (fu/fu_target - 1)*100
echo "fu $&fu Hz against $&fu_target Hz"
echo "fu_err_pct = $&fu_err_pct"
.endc
.end
