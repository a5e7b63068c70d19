itov amplifier loop stability

* amplifier with itov's own feedback network, the copy pair on s, vn through 3k,
* and a voltage probe and a current probe between s and the amplifier's inm
.subckt stab_loop vdda vn_src out s vinj=0 iinj=0
IIB vdda ib dc 10u
RVN vn_src vn 3k
XAMP vdda 0 vn inm out ib vdda 0 tia_amp
XFB out s 0 itov_fb
XWO out 0 cparasitic c=50f
VPR inm s dc 0 ac {vinj}
IPR 0 inm dc 0 ac {iinj}

* integ3's output copy on s, its gates held by a core diode pair at 45u
IREF vdda vref dc 45u
XRP rmid rmid vref vref sg13_hv_pmos w=48u l=0.45u ng=8
XRN rmid rmid 0 0 sg13_hv_nmos w=14u l=0.45u ng=8
EVINT vint 0 vref 0 1
XCOPY rmid s vint 0 icopy fingers=9
.ends stab_loop

VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1

* the whole filter, for the cancellation gain T of each integrator
.param rng=0 code=16 vcm=1.4
.include benches/fixture.inc
vdvdd dvdd 0 {dvdd}
ven en 0 {dvdd}
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
VVN vn_src 0 dc 0.75

* 1 pf adc capacitor
XL1V vdda vn_src out1v s1v stab_loop vinj=1 iinj=0
XL1I vdda vn_src out1i s1i stab_loop vinj=0 iinj=1
XC1V out1v 0 cap_cmim w=25.8u l=25.8u
XC1I out1i 0 cap_cmim w=25.8u l=25.8u

* wire only
XL0V vdda vn_src out0v s0v stab_loop vinj=1 iinj=0
XL0I vdda vn_src out0i s0i stab_loop vinj=0 iinj=1

* closed loop with 1 pf, current into s
XCLOSED vdda vn_src outcl scl stab_loop vinj=0 iinj=0
XCCL outcl 0 cap_cmim w=25.8u l=25.8u
IS 0 scl dc 0 ac 1

.control
op
let ga = @n.xdut.xi1.xcore.xm1.nsg13_hv_nmos[gm] + @n.xdut.xi1.xcore.xm2.nsg13_hv_pmos[gm] + @n.xdut.xi1.xcore.xm1.nsg13_hv_nmos[gds] + @n.xdut.xi1.xcore.xm2.nsg13_hv_pmos[gds] + @n.xdut.xi1.xcore.xm7.nsg13_hv_nmos[gds] + @n.xdut.xi1.xcore.xm8.nsg13_hv_pmos[gds]
let gb = @n.xdut.xi1.xcore.xm5.nsg13_hv_nmos[gm] + @n.xdut.xi1.xcore.xm6.nsg13_hv_pmos[gm] + @n.xdut.xi1.xcore.xm5.nsg13_hv_nmos[gds] + @n.xdut.xi1.xcore.xm6.nsg13_hv_pmos[gds] + @n.xdut.xi1.xcore.xm3.nsg13_hv_nmos[gds] + @n.xdut.xi1.xcore.xm4.nsg13_hv_pmos[gds]
let gm_ab = @n.xdut.xi1.xcore.xm3.nsg13_hv_nmos[gm] + @n.xdut.xi1.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xdut.xi1.xcore.xm7.nsg13_hv_nmos[gm] + @n.xdut.xi1.xcore.xm8.nsg13_hv_pmos[gm]
let cancel = gm_ab / ga * gm_ba / gb
let gm_ms = gm_ba * 1e3
echo "integ1 cancellation gain T $&cancel from the core's own conductances, Gm $&gm_ms mS"
let ga = @n.xdut.xi2.xcore.xm1.nsg13_hv_nmos[gm] + @n.xdut.xi2.xcore.xm2.nsg13_hv_pmos[gm] + @n.xdut.xi2.xcore.xm1.nsg13_hv_nmos[gds] + @n.xdut.xi2.xcore.xm2.nsg13_hv_pmos[gds] + @n.xdut.xi2.xcore.xm7.nsg13_hv_nmos[gds] + @n.xdut.xi2.xcore.xm8.nsg13_hv_pmos[gds]
let gb = @n.xdut.xi2.xcore.xm5.nsg13_hv_nmos[gm] + @n.xdut.xi2.xcore.xm6.nsg13_hv_pmos[gm] + @n.xdut.xi2.xcore.xm5.nsg13_hv_nmos[gds] + @n.xdut.xi2.xcore.xm6.nsg13_hv_pmos[gds] + @n.xdut.xi2.xcore.xm3.nsg13_hv_nmos[gds] + @n.xdut.xi2.xcore.xm4.nsg13_hv_pmos[gds]
let gm_ab = @n.xdut.xi2.xcore.xm3.nsg13_hv_nmos[gm] + @n.xdut.xi2.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xdut.xi2.xcore.xm7.nsg13_hv_nmos[gm] + @n.xdut.xi2.xcore.xm8.nsg13_hv_pmos[gm]
let cancel = gm_ab / ga * gm_ba / gb
let gm_ms = gm_ba * 1e3
echo "integ2 cancellation gain T $&cancel from the core's own conductances, Gm $&gm_ms mS"
let ga = @n.xdut.xi3.xcore.xm1.nsg13_hv_nmos[gm] + @n.xdut.xi3.xcore.xm2.nsg13_hv_pmos[gm] + @n.xdut.xi3.xcore.xm1.nsg13_hv_nmos[gds] + @n.xdut.xi3.xcore.xm2.nsg13_hv_pmos[gds] + @n.xdut.xi3.xcore.xm7.nsg13_hv_nmos[gds] + @n.xdut.xi3.xcore.xm8.nsg13_hv_pmos[gds]
let gb = @n.xdut.xi3.xcore.xm5.nsg13_hv_nmos[gm] + @n.xdut.xi3.xcore.xm6.nsg13_hv_pmos[gm] + @n.xdut.xi3.xcore.xm5.nsg13_hv_nmos[gds] + @n.xdut.xi3.xcore.xm6.nsg13_hv_pmos[gds] + @n.xdut.xi3.xcore.xm3.nsg13_hv_nmos[gds] + @n.xdut.xi3.xcore.xm4.nsg13_hv_pmos[gds]
let gm_ab = @n.xdut.xi3.xcore.xm3.nsg13_hv_nmos[gm] + @n.xdut.xi3.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xdut.xi3.xcore.xm7.nsg13_hv_nmos[gm] + @n.xdut.xi3.xcore.xm8.nsg13_hv_pmos[gm]
let cancel = gm_ab / ga * gm_ba / gb
let gm_ms = gm_ba * 1e3
echo "integ3 cancellation gain T $&cancel from the core's own conductances, Gm $&gm_ms mS"
let vint = v(xdut.vint)
let vn = v(xdut.vn)
echo "rail VINT $&vint V, VN $&vn V"
let gate_room = v(vdda) - v(xdut.xrail.g)
let follower_margin = v(vdda) - v(xdut.vint) - @n.xdut.xrail.xmf.nsg13_hv_nmos[vdss]
echo "rail VDDA minus follower gate $&gate_room V, follower drain-source margin over its saturation voltage $&follower_margin V"
ac dec 100 10k 10g

* loop gain from the voltage and current injection ratios
let tv1 = -v(s1v) / v(xl1v.inm)
let ti1 = i(v.xl1i.vpr) / (1 - i(v.xl1i.vpr))
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv0 = -v(s0v) / v(xl0v.inm)
let ti0 = i(v.xl0i.vpr) / (1 - i(v.xl0i.vpr))
let t0 = (tv0 * ti0 - 1) / (tv0 + ti0 + 2)
let t1db = db(t1)
let t0db = db(t0)
let t1ph = 180 / pi * cph(t1)
let t0ph = 180 / pi * cph(t0)

* phase margins, failing numbers where no crossing is found
let ugf1 = -1
let ugf0 = -1
let ph1 = -999
let ph0 = -999
meas ac ugf1 when t1db=0 fall=1
meas ac ugf0 when t0db=0 fall=1
meas ac ph1 find t1ph when t1db=0 fall=1
meas ac ph0 find t0ph when t0db=0 fall=1
let pm1 = -999
let pm0 = -999
let ugf_mhz = -999
let ugf0_mhz = -999
if ugf1 > 0
  let pm1 = 180 + ph1
  let ugf_mhz = ugf1 / 1e6
end
if ugf0 > 0
  let pm0 = 180 + ph0
  let ugf0_mhz = ugf0 / 1e6
end
let pm = min(pm1, pm0)

* closed-loop transimpedance
let zdb = db(v(outcl))
let zdc = zdb[0]
let bw = -1
meas ac bw when zdb=zdc-3 fall=1
let bw_mhz = -999
if bw > 0
  let bw_mhz = bw / 1e6
end
let peak = vecmax(zdb) - zdc
let rt = 10^(zdc/20) / 1000

echo "tia_pm_deg = $&pm"
echo "tia_pm_1p_deg = $&pm1"
echo "tia_pm_0p_deg = $&pm0"
echo "tia_ugf_mhz = $&ugf_mhz"
echo "tia_ugf_0p_mhz = $&ugf0_mhz"
echo "tia_bw_mhz = $&bw_mhz"
echo "tia_peak_db = $&peak"
echo "tia_rt_kohm = $&rt"
.endc
.end
