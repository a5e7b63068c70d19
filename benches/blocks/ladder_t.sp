ladder at rest: cancellation gain T of each integrator with every conductance at A and B
vdd vdda 0 {vdd}
ib vdda ibr 10u
xrail vdda 0 vdda ibr vint vn rail
vrg rangeh 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
xi1 a1 b1 a2 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ1
xi2 a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2
xi3 a3 b3 b2 s vint vdda 0 rangeh t0 t1 t2 t3 t4 integ3
vs s vsrc 0
es vsrc 0 vn 0 1

.control
set numdgt=5
op
let ladder_ua = 1e6*@n.xrail.xmf.nsg13_hv_nmos[ids]
let vint_v = v(vint)
let gate_room = v(vdda) - v(xrail.g)
let follower_margin = v(vdda) - v(vint) - @n.xrail.xmf.nsg13_hv_nmos[vdss]
let b_unit_ua = 1e6*@n.xi2.xto1.xmn.nsg13_hv_nmos[ids]/10
let a_unit_ua = 1e6*@n.xi2.xcore.xm1.nsg13_hv_nmos[ids]/6
let gmid_b = @n.xi2.xto1.xmn.nsg13_hv_nmos[gm]/@n.xi2.xto1.xmn.nsg13_hv_nmos[ids]
let gmid_bp = @n.xi2.xto1.xmp.nsg13_hv_pmos[gm]/@n.xi2.xto1.xmp.nsg13_hv_pmos[ids]
let gmid_a = @n.xi2.xcore.xm1.nsg13_hv_nmos[gm]/@n.xi2.xcore.xm1.nsg13_hv_nmos[ids]
let gm_finger_us = 1e6*(@n.xi2.xto1.xmn.nsg13_hv_nmos[gm] + @n.xi2.xto1.xmp.nsg13_hv_pmos[gm])/10
print ladder_ua vint_v gate_room follower_margin b_unit_ua a_unit_ua gmid_b gmid_bp gmid_a gm_finger_us

* integ1: A1 has no other drain in this deck, B1 has its own copy and integ2's copy
let ga = @n.xi1.xcore.xm1.nsg13_hv_nmos[gm] + @n.xi1.xcore.xm2.nsg13_hv_pmos[gm] + @n.xi1.xcore.xm1.nsg13_hv_nmos[gds] + @n.xi1.xcore.xm2.nsg13_hv_pmos[gds] + @n.xi1.xcore.xm7.nsg13_hv_nmos[gds] + @n.xi1.xcore.xm8.nsg13_hv_pmos[gds]
let gb = @n.xi1.xcore.xm5.nsg13_hv_nmos[gm] + @n.xi1.xcore.xm6.nsg13_hv_pmos[gm] + @n.xi1.xcore.xm5.nsg13_hv_nmos[gds] + @n.xi1.xcore.xm6.nsg13_hv_pmos[gds] + @n.xi1.xcore.xm3.nsg13_hv_nmos[gds] + @n.xi1.xcore.xm4.nsg13_hv_pmos[gds] + @n.xi1.xown.xmn.nsg13_hv_nmos[gds] + @n.xi1.xown.xmp.nsg13_hv_pmos[gds] + @n.xi2.xto1.xmn.nsg13_hv_nmos[gds] + @n.xi2.xto1.xmp.nsg13_hv_pmos[gds]
let gm_ab = @n.xi1.xcore.xm3.nsg13_hv_nmos[gm] + @n.xi1.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xi1.xcore.xm7.nsg13_hv_nmos[gm] + @n.xi1.xcore.xm8.nsg13_hv_pmos[gm]
let t1 = gm_ab/ga*gm_ba/gb
let gscale = @n.xi1.xown.xmn.nsg13_hv_nmos[gm] + @n.xi1.xown.xmp.nsg13_hv_pmos[gm]
let loss1_pct = 100*(1 - t1)*gb/gscale
let fbshare1 = gm_ba/gscale

* integ2: A2 has integ1's copy, B2 has integ3's copy
let ga = @n.xi2.xcore.xm1.nsg13_hv_nmos[gm] + @n.xi2.xcore.xm2.nsg13_hv_pmos[gm] + @n.xi2.xcore.xm1.nsg13_hv_nmos[gds] + @n.xi2.xcore.xm2.nsg13_hv_pmos[gds] + @n.xi2.xcore.xm7.nsg13_hv_nmos[gds] + @n.xi2.xcore.xm8.nsg13_hv_pmos[gds] + @n.xi1.xto2.xmn.nsg13_hv_nmos[gds] + @n.xi1.xto2.xmp.nsg13_hv_pmos[gds]
let gb = @n.xi2.xcore.xm5.nsg13_hv_nmos[gm] + @n.xi2.xcore.xm6.nsg13_hv_pmos[gm] + @n.xi2.xcore.xm5.nsg13_hv_nmos[gds] + @n.xi2.xcore.xm6.nsg13_hv_pmos[gds] + @n.xi2.xcore.xm3.nsg13_hv_nmos[gds] + @n.xi2.xcore.xm4.nsg13_hv_pmos[gds] + @n.xi3.xto2.xmn.nsg13_hv_nmos[gds] + @n.xi3.xto2.xmp.nsg13_hv_pmos[gds]
let gm_ab = @n.xi2.xcore.xm3.nsg13_hv_nmos[gm] + @n.xi2.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xi2.xcore.xm7.nsg13_hv_nmos[gm] + @n.xi2.xcore.xm8.nsg13_hv_pmos[gm]
let t2 = gm_ab/ga*gm_ba/gb
let gscale = 2*(@n.xi2.xto1.xmn.nsg13_hv_nmos[gm] + @n.xi2.xto1.xmp.nsg13_hv_pmos[gm])
let loss2_pct = 100*(1 - t2)*gb/gscale
let fbshare2 = gm_ba/gscale

* integ3: A3 has integ2's copy, B3 its own copy
let ga = @n.xi3.xcore.xm1.nsg13_hv_nmos[gm] + @n.xi3.xcore.xm2.nsg13_hv_pmos[gm] + @n.xi3.xcore.xm1.nsg13_hv_nmos[gds] + @n.xi3.xcore.xm2.nsg13_hv_pmos[gds] + @n.xi3.xcore.xm7.nsg13_hv_nmos[gds] + @n.xi3.xcore.xm8.nsg13_hv_pmos[gds] + @n.xi2.xto3.xmn.nsg13_hv_nmos[gds] + @n.xi2.xto3.xmp.nsg13_hv_pmos[gds]
let gb = @n.xi3.xcore.xm5.nsg13_hv_nmos[gm] + @n.xi3.xcore.xm6.nsg13_hv_pmos[gm] + @n.xi3.xcore.xm5.nsg13_hv_nmos[gds] + @n.xi3.xcore.xm6.nsg13_hv_pmos[gds] + @n.xi3.xcore.xm3.nsg13_hv_nmos[gds] + @n.xi3.xcore.xm4.nsg13_hv_pmos[gds] + @n.xi3.xown.xmn.nsg13_hv_nmos[gds] + @n.xi3.xown.xmp.nsg13_hv_pmos[gds]
let gm_ab = @n.xi3.xcore.xm3.nsg13_hv_nmos[gm] + @n.xi3.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xi3.xcore.xm7.nsg13_hv_nmos[gm] + @n.xi3.xcore.xm8.nsg13_hv_pmos[gm]
let t3 = gm_ab/ga*gm_ba/gb
let gscale = 0.9*(@n.xi3.xout.xmn.nsg13_hv_nmos[gm] + @n.xi3.xout.xmp.nsg13_hv_pmos[gm])
let loss3_pct = 100*(1 - t3)*gb/gscale
let fbshare3 = gm_ba/gscale
print t1 t2 t3 loss1_pct loss2_pct loss3_pct fbshare1 fbshare2 fbshare3
.endc
.end
