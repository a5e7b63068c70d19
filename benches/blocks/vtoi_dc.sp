vtoi dc transfer at both ends of the input common mode

* supply and bias
VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1
VIDD vdda vdda_cell dc 0
IIB vdda ib dc 10u

* differential input through 1k per side
VCM cm 0 dc 1.4
VD vd 0 dc 0
EP inp_s cm vd 0 0.5
EN inn_s cm vd 0 -0.5
RP inp_s inp 1k
RN inn_s inn 1k

* node a of the first integrator, with vint from a 40u replica
IREF vdda vref dc 40u
XRP rmid rmid vref vref sg13_hv_pmos w=80u l=0.45u
XRN rmid rmid 0 0 sg13_hv_nmos w=14u l=0.45u
EVINT vint 0 vref 0 1
XAP a a vint vint sg13_hv_pmos w=80u l=0.45u
XAN a a 0 0 sg13_hv_nmos w=14u l=0.45u
VOUT a iout dc 0

XDUT vdda_cell 0 inp inn ib iout vtoi

.control
save i(vout) i(vidd) v(vd) v(vdda) v(xdut.m) @n.xdut.xm2p.nsg13_hv_nmos[ids] @n.xdut.xm2n.nsg13_hv_nmos[ids]

* common mode 1.2 v, vd from -0.6 to 0.6 v in 10 mv steps
alter vcm dc = 1.2
dc vd -0.6 0.6 0.01
let iv = i(vout)
let vx = v(vd)
let offset = iv[60] * 1e6
let gv = (iv[70] - iv[50]) / 0.2 * 1e6
let i100 = iv[70] * 1e6
let gfs = (iv[110] - iv[10]) / 1.0
let dev = abs(iv[10,110] - gfs * vx[10,110] - iv[60])
let lin = 100 * vecmax(dev) / (gfs * 0.5)
let idd = i(vidd)[60] * 1e6
let tailroom = vecmin(v(vdda) - v(xdut.m))
let corep = @n.xdut.xm2p.nsg13_hv_nmos[ids]
let coren = @n.xdut.xm2n.nsg13_hv_nmos[ids]
let coremin = min(vecmin(corep[10,110]), vecmin(coren[10,110])) * 1e6
let coremax = max(vecmax(corep[10,110]), vecmax(coren[10,110])) * 1e6
echo "vtoi_gv_1v2_us = $&gv"
echo "vtoi_i100mv_1v2_ua = $&i100"
echo "vtoi_offset_1v2_ua = $&offset"
echo "vtoi_lin_1v2_pct = $&lin"
echo "vtoi_idd_1v2_ua = $&idd"
echo "vtoi_tail_vsd_1v2_v = $&tailroom"
echo "vtoi_core_1v2_ua = $&coremin to $&coremax"

* common mode 1.6 v, vd from -0.6 to 0.6 v in 10 mv steps
alter vcm dc = 1.6
dc vd -0.6 0.6 0.01
let iv = i(vout)
let vx = v(vd)
let offset = iv[60] * 1e6
let gv = (iv[70] - iv[50]) / 0.2 * 1e6
let i100 = iv[70] * 1e6
let gfs = (iv[110] - iv[10]) / 1.0
let dev = abs(iv[10,110] - gfs * vx[10,110] - iv[60])
let lin = 100 * vecmax(dev) / (gfs * 0.5)
let idd = i(vidd)[60] * 1e6
let tailroom = vecmin(v(vdda) - v(xdut.m))
let corep = @n.xdut.xm2p.nsg13_hv_nmos[ids]
let coren = @n.xdut.xm2n.nsg13_hv_nmos[ids]
let coremin = min(vecmin(corep[10,110]), vecmin(coren[10,110])) * 1e6
let coremax = max(vecmax(corep[10,110]), vecmax(coren[10,110])) * 1e6
echo "vtoi_gv_1v6_us = $&gv"
echo "vtoi_i100mv_1v6_ua = $&i100"
echo "vtoi_offset_1v6_ua = $&offset"
echo "vtoi_lin_1v6_pct = $&lin"
echo "vtoi_idd_1v6_ua = $&idd"
echo "vtoi_tail_vsd_1v6_v = $&tailroom"
echo "vtoi_core_1v6_ua = $&coremin to $&coremax"
.endc
.end
