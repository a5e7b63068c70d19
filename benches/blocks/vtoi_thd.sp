vtoi distortion at 1 MHz full scale

* supply, full-scale differential tone and node a
VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1
VD vd 0 dc 0 sin(0 0.5 1e6)
IREF vdda vref dc 40u
XRP rmid rmid vref vref sg13_hv_pmos w=80u l=0.45u
XRN rmid rmid 0 0 sg13_hv_nmos w=14u l=0.45u
EVINT vint 0 vref 0 1

* common mode 1.2 v
VCM1 cm1 0 dc 1.2
EP1 inp1_s cm1 vd 0 0.5
EN1 inn1_s cm1 vd 0 -0.5
RP1 inp1_s inp1 1k
RN1 inn1_s inn1 1k
IIB1 vdda ib1 dc 10u
XAP1 a1 a1 vint vint sg13_hv_pmos w=80u l=0.45u
XAN1 a1 a1 0 0 sg13_hv_nmos w=14u l=0.45u
VOUT1 a1 iout1 dc 0
XDUT1 vdda 0 inp1 inn1 ib1 iout1 vtoi

* common mode 1.4 v
VCM2 cm2 0 dc 1.4
EP2 inp2_s cm2 vd 0 0.5
EN2 inn2_s cm2 vd 0 -0.5
RP2 inp2_s inp2 1k
RN2 inn2_s inn2 1k
IIB2 vdda ib2 dc 10u
XAP2 a2 a2 vint vint sg13_hv_pmos w=80u l=0.45u
XAN2 a2 a2 0 0 sg13_hv_nmos w=14u l=0.45u
VOUT2 a2 iout2 dc 0
XDUT2 vdda 0 inp2 inn2 ib2 iout2 vtoi

* common mode 1.6 v
VCM3 cm3 0 dc 1.6
EP3 inp3_s cm3 vd 0 0.5
EN3 inn3_s cm3 vd 0 -0.5
RP3 inp3_s inp3 1k
RN3 inn3_s inn3 1k
IIB3 vdda ib3 dc 10u
XAP3 a3 a3 vint vint sg13_hv_pmos w=80u l=0.45u
XAN3 a3 a3 0 0 sg13_hv_nmos w=14u l=0.45u
VOUT3 a3 iout3 dc 0
XDUT3 vdda 0 inp3 inn3 ib3 iout3 vtoi

.option method=gear reltol=1e-4
.control
set specwindow=none
save i(vout1) i(vout2) i(vout3)
* 2048 points over the last two periods, so each harmonic falls on a bin
tran 0.9765625n 3.9990234375u 2u 0.9765625n
linearize i(vout1) i(vout2) i(vout3)
fft i(vout1) i(vout2) i(vout3)
let m = mag(i(vout1))
let h = sqrt(m[4]^2 + m[6]^2 + m[8]^2 + m[10]^2 + m[12]^2 + m[14]^2 + m[16]^2 + m[18]^2 + m[20]^2)
let thd = 20 * log10(h / m[2])
let peak = m[2] * 1e6
echo "vtoi_thd_1v2_dbc = $&thd"
echo "vtoi_fund_1v2_ua = $&peak"

let m = mag(i(vout2))
let h = sqrt(m[4]^2 + m[6]^2 + m[8]^2 + m[10]^2 + m[12]^2 + m[14]^2 + m[16]^2 + m[18]^2 + m[20]^2)
let thd = 20 * log10(h / m[2])
let peak = m[2] * 1e6
echo "vtoi_thd_1v4_dbc = $&thd"
echo "vtoi_fund_1v4_ua = $&peak"

let m = mag(i(vout3))
let h = sqrt(m[4]^2 + m[6]^2 + m[8]^2 + m[10]^2 + m[12]^2 + m[14]^2 + m[16]^2 + m[18]^2 + m[20]^2)
let thd = 20 * log10(h / m[2])
let peak = m[2] * 1e6
echo "vtoi_thd_1v6_dbc = $&thd"
echo "vtoi_fund_1v6_ua = $&peak"
.endc
.end
