vtoi transconductance and supply to output

* signal path: differential ac at 1.4 v common mode
VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1
IIB vdda ib dc 10u
VCM cm 0 dc 1.4
VD vd 0 dc 0 ac 1
EP inp_s cm vd 0 0.5
EN inn_s cm vd 0 -0.5
RP inp_s inp 1k
RN inn_s inn 1k
IREF vdda vref dc 40u
XRP rmid rmid vref vref sg13_hv_pmos w=80u l=0.45u
XRN rmid rmid 0 0 sg13_hv_nmos w=14u l=0.45u
EVINT vint 0 vref 0 1
XAP a a vint vint sg13_hv_pmos w=80u l=0.45u
XAN a a 0 0 sg13_hv_nmos w=14u l=0.45u
VOUT a iout dc 0
XDUT vdda 0 inp inn ib iout vtoi

* supply path: ac on vdda, inputs quiet
VDD2 vdd2_s 0 dc {vdd} ac 1
RDD2 vdd2_s vdda2 1
IIB2 vdda2 ib2 dc 10u
VCM2 cm2 0 dc 1.4
RP2 cm2 inp2 1k
RN2 cm2 inn2 1k
IREF2 vdda2 vref2 dc 40u
XRP2 rmid2 rmid2 vref2 vref2 sg13_hv_pmos w=80u l=0.45u
XRN2 rmid2 rmid2 0 0 sg13_hv_nmos w=14u l=0.45u
EVINT2 vint2 0 vref2 0 1
XAP2 a2 a2 vint2 vint2 sg13_hv_pmos w=80u l=0.45u
XAN2 a2 a2 0 0 sg13_hv_nmos w=14u l=0.45u
VOUT2 a2 iout2 dc 0
XDUT2 vdda2 0 inp2 inn2 ib2 iout2 vtoi

.control
save i(vout) i(vout2)
ac dec 50 100k 1g
let gv = i(vout)
let gvmag = mag(gv)
let gvdb = db(gv)
let gvph = 180 / pi * cph(gv)
let ysup = mag(i(vout2))
let gv_1m = -999
let gv_1m_db = -999
let gv_20m_db = -999
let gv_100m_db = -999
let ph_20m_deg = -999
let ph_100m_deg = -999
let ysup_1m = 999
meas ac gv_1m find gvmag at=1e6
meas ac gv_1m_db find gvdb at=1e6
meas ac gv_20m_db find gvdb at=20e6
meas ac gv_100m_db find gvdb at=100e6
meas ac ph_20m_deg find gvph at=20e6
meas ac ph_100m_deg find gvph at=100e6
meas ac ysup_1m find ysup at=1e6
let gain_us = gv_1m * 1e6
let flat_100m_db = gv_100m_db - gv_1m_db
let flat_20m_db = gv_20m_db - gv_1m_db
let ripple_ua = ysup_1m * 0.1 * 1e6
let peak_db = vecmax(gvdb) - gv_1m_db
echo "vtoi_gv_ac_us = $&gain_us"
echo "vtoi_flat_20m_db = $&flat_20m_db"
echo "vtoi_flat_100m_db = $&flat_100m_db"
echo "vtoi_phase_20m_deg = $&ph_20m_deg"
echo "vtoi_phase_100m_deg = $&ph_100m_deg"
echo "vtoi_peak_db = $&peak_db"
echo "vtoi_supply_100mv_ua = $&ripple_ua"
.endc
.end
