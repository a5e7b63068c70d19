itov distortion at 1 MHz full scale and the enh low state

.subckt itov_load vdda s
EVINT vint 0 vref 0 1
IREF vdda vref dc 40u
XRP rmid rmid vref vref sg13_hv_pmos w=80u l=0.45u
XRN rmid rmid 0 0 sg13_hv_nmos w=14u l=0.45u
XCP s rmid vint vint sg13_hv_pmos w=80u l=0.45u
XCN s rmid 0 0 sg13_hv_nmos w=14u l=0.45u
.ends itov_load

* supply and enh
VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1
VENH enh 0 dc {vdd}

* full-scale tone with vn at 0.75 v
VVN1 vn1_src 0 dc 0.75
VIDD1 vdda vdda1 dc 0
IIB1 vdda ib1 dc 10u
RVN1 vn1_src vn1 3k
XDUT1 vdda1 0 vn1 s1 out1 ib1 enh itov
XLD1 vdda s1 itov_load
XCL1 out1 0 cap_cmim w=25.8u l=25.8u
IS1 0 s1 dc 0 sin(0 90u 1e6)

* full-scale tone with vn at 0.7 v
VVN2 vn2_src 0 dc 0.7
VIDD2 vdda vdda2 dc 0
IIB2 vdda ib2 dc 10u
RVN2 vn2_src vn2 3k
XDUT2 vdda2 0 vn2 s2 out2 ib2 enh itov
XLD2 vdda s2 itov_load
XCL2 out2 0 cap_cmim w=25.8u l=25.8u
IS2 0 s2 dc 0 sin(0 90u 1e6)

* full-scale tone with vn at 1.0 v
VVN3 vn3_src 0 dc 1.0
VIDD3 vdda vdda3 dc 0
IIB3 vdda ib3 dc 10u
RVN3 vn3_src vn3 3k
XDUT3 vdda3 0 vn3 s3 out3 ib3 enh itov
XLD3 vdda s3 itov_load
XCL3 out3 0 cap_cmim w=25.8u l=25.8u
IS3 0 s3 dc 0 sin(0 90u 1e6)

* full-scale tone at 17 mhz with vn at 0.7 v
VVN4 vn4_src 0 dc 0.7
VIDD4 vdda vdda4 dc 0
IIB4 vdda ib4 dc 10u
RVN4 vn4_src vn4 3k
XDUT4 vdda4 0 vn4 s4 out4 ib4 enh itov
XLD4 vdda s4 itov_load
XCL4 out4 0 cap_cmim w=25.8u l=25.8u
IS4 0 s4 dc 0 sin(0 90u 17e6)

* enh falls at 1 us with the tone still on
VENHX enhx 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
VVNX vnx_src 0 dc 0.75
VIDDX vdda vddax dc 0
IIBX vdda ibx dc 10u
RVNX vnx_src vnx 3k
XDUTX vddax 0 vnx sx outx ibx enhx itov
XLDX vdda sx itov_load
XCLX outx 0 cap_cmim w=25.8u l=25.8u
ISX 0 sx dc 0 sin(0 90u 1e6)

.option method=gear reltol=1e-4
.control
set specwindow=none
save v(out1) v(out2) v(out3) v(out4) v(outx) v(s1) v(vn1) i(vidd1) i(viddx)
* 2048 points over the last two periods, so each harmonic falls on a bin
tran 0.9765625n 3.9990234375u 2u 0.9765625n
let idd_on = mean(i(vidd1)) * 1e6
let idd_off = mean(i(viddx)) * 1e6
let out_off = vecmax(abs(v(outx))) * 1000
let sdev = vecmax(abs(v(s1) - v(vn1))) * 1000
let outmin = vecmin(v(out2))
let outmax = vecmax(v(out3))
echo "itov_idd_ua = $&idd_on"
echo "itov_s_swing_mv = $&sdev"
echo "itov_out_min_vn0v7_v = $&outmin"
echo "itov_out_max_vn1v0_v = $&outmax"
echo "itov_off_out_mv = $&out_off"
echo "itov_off_idd_ua = $&idd_off"
linearize v(out1) v(out2) v(out3) v(out4)
fft v(out1) v(out2) v(out3) v(out4)

let m = mag(v(out1))
let h = sqrt(m[4]^2 + m[6]^2 + m[8]^2 + m[10]^2 + m[12]^2 + m[14]^2 + m[16]^2 + m[18]^2 + m[20]^2)
let thd = 20 * log10(h / m[2])
let amp = m[2]
echo "itov_thd_vn0v75_dbc = $&thd"
echo "itov_out_amp_vn0v75_v = $&amp"

let m = mag(v(out2))
let h = sqrt(m[4]^2 + m[6]^2 + m[8]^2 + m[10]^2 + m[12]^2 + m[14]^2 + m[16]^2 + m[18]^2 + m[20]^2)
let thd = 20 * log10(h / m[2])
let amp = m[2]
echo "itov_thd_vn0v7_dbc = $&thd"
echo "itov_out_amp_vn0v7_v = $&amp"

let m = mag(v(out3))
let h = sqrt(m[4]^2 + m[6]^2 + m[8]^2 + m[10]^2 + m[12]^2 + m[14]^2 + m[16]^2 + m[18]^2 + m[20]^2)
let thd = 20 * log10(h / m[2])
let amp = m[2]
echo "itov_thd_vn1v0_dbc = $&thd"
echo "itov_out_amp_vn1v0_v = $&amp"

* 17 mhz falls on bin 34 of the 2 us window
let m = mag(v(out4))
let h = sqrt(m[68]^2 + m[102]^2 + m[136]^2 + m[170]^2)
let thd = 20 * log10(h / m[34])
let amp = m[34]
echo "itov_thd_17m_vn0v7_dbc = $&thd"
echo "itov_out_amp_17m_vn0v7_v = $&amp"
.endc
.end
