itov closed-loop transimpedance from s to out

.subckt itov_load vdda s
EVINT vint 0 vref 0 1
IREF vdda vref dc 40u
XRP rmid rmid vref vref sg13_hv_pmos w=80u l=0.45u
XRN rmid rmid 0 0 sg13_hv_nmos w=14u l=0.45u
XCP s rmid vint vint sg13_hv_pmos w=80u l=0.45u
XCN s rmid 0 0 sg13_hv_nmos w=14u l=0.45u
.ends itov_load

* supply, vn through 3k, enh high
VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1
VVN vn_src 0 dc 0.75
VENH enh 0 dc {vdd}

* 1 pf adc capacitor
VIDD vdda vdda1 dc 0
IIB1 vdda ib1 dc 10u
RVN1 vn_src vn1 3k
XDUT1 vdda1 0 vn1 s1 out1 ib1 enh itov
XLD1 vdda s1 itov_load
XCL1 out1 0 cap_cmim w=25.8u l=25.8u
XWO1 out1 0 cparasitic c=50f
IS1 0 s1 dc 0 ac 1

* wire only
IIB0 vdda ib0 dc 10u
RVN0 vn_src vn0 3k
XDUT0 vdda 0 vn0 s0 out0 ib0 enh itov
XLD0 vdda s0 itov_load
XWO0 out0 0 cparasitic c=50f
IS0 0 s0 dc 0 ac 1

.control
op
let offset_mv = (v(s1) - v(vn1)) * 1000
let out_v = v(out1)
let idd_ua = i(vidd) * 1e6
echo "itov_s_offset_mv = $&offset_mv"
echo "itov_out_dc_v = $&out_v"
echo "itov_idd_op_ua = $&idd_ua"

ac dec 100 100k 3g
let z1 = db(v(out1))
let z0 = db(v(out0))
let z1dc = z1[0]
let z0dc = z0[0]
let rt = 10^(z1dc/20) / 1000
let bw1 = -1
let bw0 = -1
meas ac bw1 when z1=z1dc-3 fall=1
meas ac bw0 when z0=z0dc-3 fall=1
let bw1_mhz = bw1 / 1e6
let bw0_mhz = bw0 / 1e6
if bw1 < 0
  let bw1_mhz = -999
end
if bw0 < 0
  let bw0_mhz = -999
end
let peak1 = vecmax(z1) - z1dc
let peak0 = vecmax(z0) - z0dc
let ph1 = 180 / pi * cph(v(out1))
let ph20 = -999
meas ac ph20 find ph1 at=20e6
let ph20_deg = ph20 - 180
echo "itov_rt_kohm = $&rt"
echo "itov_bw_1p_mhz = $&bw1_mhz"
echo "itov_peak_1p_db = $&peak1"
echo "itov_phase_20m_deg = $&ph20_deg"
echo "itov_bw_0p_mhz = $&bw0_mhz"
echo "itov_peak_0p_db = $&peak0"
.endc
.end
