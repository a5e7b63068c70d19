vtoi operating point, follower loop and off-state current

* running, 1.4 v common mode, node a held at 0.9 v
VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1
VIDD vdda vdda1 dc 0
IIB vdda ib dc 10u
VCM cm 0 dc 1.4
RP cm inp 1k
RN cm inn 1k
VA a 0 dc 0.9
XDUT vdda1 0 inp inn ib a vtoi

* ib absent, as when the bias is disabled
VIDD0 vdda vdda0 dc 0
RIB0 ib0 0 1g
RP0 cm inp0 1k
RN0 cm inn0 1k
XOFF vdda0 0 inp0 inn0 ib0 a vtoi

.control
op
let idd = i(vidd) * 1e6
let tail = @n.xdut.xmt.nsg13_hv_pmos[ids] * 1e6
let core = @n.xdut.xm2p.nsg13_hv_nmos[ids] * 1e6
let follower = @n.xdut.xm1p.nsg13_hv_pmos[ids] * 1e6
let reference = @n.xdut.xmr2.nsg13_hv_nmos[ids] * 1e6
let tail_vsd = v(vdda1) - v(xdut.m)
let core_vds = v(xdut.dp)
let mirror_vsd = v(vdda1) - v(xdut.ps)
let off = i(vidd0) * 1e6
echo "vtoi_idd_ua = $&idd"
echo "vtoi_tail_ua = $&tail"
echo "vtoi_core_ua = $&core"
echo "vtoi_follower_ua = $&follower"
echo "vtoi_reference_ua = $&reference"
echo "vtoi_tail_vsd_v = $&tail_vsd"
echo "vtoi_core_vds_v = $&core_vds"
echo "vtoi_mirror_vsd_v = $&mirror_vsd"
echo "vtoi_off_ua = $&off"
.endc
.end
