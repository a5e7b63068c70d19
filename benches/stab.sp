itov amplifier loop stability

* amplifier with itov's own feedback network and integ3 on s,
* and a voltage probe and a current probe between s and the amplifier's inm
* fingers of integ3's Xout, held equal by tests/test_benches.py
.param copy_fingers=15

.subckt stab_loop vdda vint vn out s vinj=0 iinj=0
IIB vdda ib dc 10u
XAMP vdda 0 vn inm out ib vdda 0 tia_amp
XFB out s 0 itov_fb
XWO out 0 cparasitic c=50f
VPR inm s dc 0 ac {vinj}
IPR 0 inm dc 0 ac {iinj}

* integ3's output copy on s, at its rest current through a diode of the same copy
XREF bref bref vint 0 icopy fingers={copy_fingers}
XCOPY bref s vint 0 icopy fingers={copy_fingers}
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

* vn and vint follow the filter's own rail through stiff copies, since the closed loop's 1 A probe would move them
EVN vnl 0 xdut.vn 0 1
EVINT vintl 0 xdut.vint 0 1

* each loop on its own supply, since a probe's 1 A moves the supply behind its 1 ohm
VDD1V vdd1v_s 0 dc {vdd}
RDD1V vdd1v_s vdda1v 1
VDD1I vdd1i_s 0 dc {vdd}
RDD1I vdd1i_s vdda1i 1
VDD0V vdd0v_s 0 dc {vdd}
RDD0V vdd0v_s vdda0v 1
VDD0I vdd0i_s 0 dc {vdd}
RDD0I vdd0i_s vdda0i 1
VDDCL vddcl_s 0 dc {vdd}
RDDCL vddcl_s vddacl 1

* 1 pf adc capacitor
XL1V vdda1v vintl vnl out1v s1v stab_loop vinj=1 iinj=0
XL1I vdda1i vintl vnl out1i s1i stab_loop vinj=0 iinj=1
XC1V out1v 0 cap_cmim w=25.8u l=25.8u
XC1I out1i 0 cap_cmim w=25.8u l=25.8u

* wire only
XL0V vdda0v vintl vnl out0v s0v stab_loop vinj=1 iinj=0
XL0I vdda0i vintl vnl out0i s0i stab_loop vinj=0 iinj=1

* closed loop with 1 pf, current into s
XCLOSED vddacl vintl vnl outcl scl stab_loop vinj=0 iinj=0
XCCL outcl 0 cap_cmim w=25.8u l=25.8u
IS 0 scl dc 0 ac 1

.control
op
* the drawn integ2's copies at B1 (10 fingers) and A3 (18 fingers) have no device names, so they are
* counted as integ3's 15-finger copy into B2, scaled by finger count

* integ1: B1 has its own copy and integ2's copy; vtoi's cascoded output at A1 is left out
let ga = @n.xdut.xi1.xcore.xm1.nsg13_hv_nmos[gm] + @n.xdut.xi1.xcore.xm2.nsg13_hv_pmos[gm] + @n.xdut.xi1.xcore.xm1.nsg13_hv_nmos[gds] + @n.xdut.xi1.xcore.xm2.nsg13_hv_pmos[gds] + @n.xdut.xi1.xcore.xm7.nsg13_hv_nmos[gds] + @n.xdut.xi1.xcore.xm8.nsg13_hv_pmos[gds]
let gb = @n.xdut.xi1.xcore.xm5.nsg13_hv_nmos[gm] + @n.xdut.xi1.xcore.xm6.nsg13_hv_pmos[gm] + @n.xdut.xi1.xcore.xm5.nsg13_hv_nmos[gds] + @n.xdut.xi1.xcore.xm6.nsg13_hv_pmos[gds] + @n.xdut.xi1.xcore.xm3.nsg13_hv_nmos[gds] + @n.xdut.xi1.xcore.xm4.nsg13_hv_pmos[gds] + @n.xdut.xi1.xown.xmn.nsg13_hv_nmos[gds] + @n.xdut.xi1.xown.xmp.nsg13_hv_pmos[gds] + (10/15)*(@n.xdut.xi3.xto2.xmn.nsg13_hv_nmos[gds] + @n.xdut.xi3.xto2.xmp.nsg13_hv_pmos[gds])
let gm_ab = @n.xdut.xi1.xcore.xm3.nsg13_hv_nmos[gm] + @n.xdut.xi1.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xdut.xi1.xcore.xm7.nsg13_hv_nmos[gm] + @n.xdut.xi1.xcore.xm8.nsg13_hv_pmos[gm]
let t1 = gm_ab/ga*gm_ba/gb
let gscale = @n.xdut.xi1.xown.xmn.nsg13_hv_nmos[gm] + @n.xdut.xi1.xown.xmp.nsg13_hv_pmos[gm]
let loss1_pct = 100*(1 - t1)*gb/gscale
let fbshare1 = gm_ba/gscale

* integ2 is drawn, and its extracted netlist has no device names: benches/integ2.sp prints its loss

* integ3: A3 has integ2's copy, B3 its own copy
let ga = @n.xdut.xi3.xcore.xm1.nsg13_hv_nmos[gm] + @n.xdut.xi3.xcore.xm2.nsg13_hv_pmos[gm] + @n.xdut.xi3.xcore.xm1.nsg13_hv_nmos[gds] + @n.xdut.xi3.xcore.xm2.nsg13_hv_pmos[gds] + @n.xdut.xi3.xcore.xm7.nsg13_hv_nmos[gds] + @n.xdut.xi3.xcore.xm8.nsg13_hv_pmos[gds] + (18/15)*(@n.xdut.xi3.xto2.xmn.nsg13_hv_nmos[gds] + @n.xdut.xi3.xto2.xmp.nsg13_hv_pmos[gds])
let gb = @n.xdut.xi3.xcore.xm5.nsg13_hv_nmos[gm] + @n.xdut.xi3.xcore.xm6.nsg13_hv_pmos[gm] + @n.xdut.xi3.xcore.xm5.nsg13_hv_nmos[gds] + @n.xdut.xi3.xcore.xm6.nsg13_hv_pmos[gds] + @n.xdut.xi3.xcore.xm3.nsg13_hv_nmos[gds] + @n.xdut.xi3.xcore.xm4.nsg13_hv_pmos[gds] + @n.xdut.xi3.xown.xmn.nsg13_hv_nmos[gds] + @n.xdut.xi3.xown.xmp.nsg13_hv_pmos[gds]
let gm_ab = @n.xdut.xi3.xcore.xm3.nsg13_hv_nmos[gm] + @n.xdut.xi3.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xdut.xi3.xcore.xm7.nsg13_hv_nmos[gm] + @n.xdut.xi3.xcore.xm8.nsg13_hv_pmos[gm]
let t3 = gm_ab/ga*gm_ba/gb
let gscale = 0.9*(@n.xdut.xi3.xout.xmn.nsg13_hv_nmos[gm] + @n.xdut.xi3.xout.xmp.nsg13_hv_pmos[gm])
let loss3_pct = 100*(1 - t3)*gb/gscale
let fbshare3 = gm_ba/gscale
let gm1 = 1e3*(@n.xdut.xi1.xown.xmn.nsg13_hv_nmos[gm] + @n.xdut.xi1.xown.xmp.nsg13_hv_pmos[gm])
let gm3 = 1e3*(@n.xdut.xi3.xout.xmn.nsg13_hv_nmos[gm] + @n.xdut.xi3.xout.xmp.nsg13_hv_pmos[gm])
echo "integ1 T $&t1 with every conductance at A1 and B1, loss $&loss1_pct % of its scale copy's gm, which is $&gm1 mS"
echo "integ3 T $&t3 with every conductance at A3 and B3, loss $&loss3_pct % of its scale copy's gm, which is $&gm3 mS"
echo "t_integ1 = $&t1"
echo "t_integ3 = $&t3"
echo "loss_integ1_pct = $&loss1_pct"
echo "loss_integ3_pct = $&loss3_pct"
let vint = v(xdut.vint)
let vn = v(xdut.vn)
echo "rail VINT $&vint V, VN $&vn V"
let gate_room = v(vdda) - v(xdut.xrail.g)
let follower_margin = v(xdut.xrail.df) - v(xdut.vint) - @n.xdut.xrail.xmf.nsg13_hv_nmos[vdss]
let cascode_margin = v(vdda) - v(xdut.xrail.df) - @n.xdut.xrail.xmk.nsg13_hv_nmos[vdss]
echo "rail VDDA minus follower gate $&gate_room V, drain-source margin over the saturation voltage of the follower $&follower_margin V and of its cascode $&cascode_margin V"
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
