integrator core and one copy with node B held: class-AB range, node-A pole, T
vdd vdda 0 {vdd}
ib vdda ibr 10u
xrail vdda 0 vdda ibr vint vn rail

* the whole ladder at rest loads the rail as in the filter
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
evint vtest 0 vint 0 1

* core with B on a bench source at its own quiescent level, A fed by a current
ia 0 a dc 0 ac 1
xcore a b vtest 0 integ na=6 nf=2 nd=2 stretch=1.13
vb b bq dc 0
eb bq 0 bsrc 0 1
vbsrc bsrc 0 dc 0

* a copy of ten fingers into a node held at vn
xcopy bq c vtest 0 icopy fingers=10
vc c cq 0
ec cq 0 vn 0 1

.control
set numdgt=5
* B is set where its diode pair balances
let lo = 0.4
let hi = 1.2
let k = 0
while k < 30
  let mid = (lo + hi)/2
  alter vbsrc dc = $&mid
  op
  if abs(@n.xcore.xm5.nsg13_hv_nmos[ids]) > abs(@n.xcore.xm6.nsg13_hv_pmos[ids])
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
alter vbsrc dc = $&mid
op
let vbq = v(b)
let vaq = v(a)
let vint_v = v(vint)
let i0n = @n.xcore.xm1.nsg13_hv_nmos[ids]
let i0c = @n.xcopy.xmn.nsg13_hv_nmos[ids]
let gmid_a = @n.xcore.xm1.nsg13_hv_nmos[gm]/@n.xcore.xm1.nsg13_hv_nmos[ids]
let gmid_c = @n.xcopy.xmn.nsg13_hv_nmos[gm]/@n.xcopy.xmn.nsg13_hv_nmos[ids]
let gmid_cp = @n.xcopy.xmp.nsg13_hv_pmos[gm]/@n.xcopy.xmp.nsg13_hv_pmos[ids]
let gm_copy = @n.xcopy.xmn.nsg13_hv_nmos[gm] + @n.xcopy.xmp.nsg13_hv_pmos[gm]
let ga = @n.xcore.xm1.nsg13_hv_nmos[gm] + @n.xcore.xm2.nsg13_hv_pmos[gm] + @n.xcore.xm1.nsg13_hv_nmos[gds] + @n.xcore.xm2.nsg13_hv_pmos[gds] + @n.xcore.xm7.nsg13_hv_nmos[gds] + @n.xcore.xm8.nsg13_hv_pmos[gds]
let gb = @n.xcore.xm5.nsg13_hv_nmos[gm] + @n.xcore.xm6.nsg13_hv_pmos[gm] + @n.xcore.xm5.nsg13_hv_nmos[gds] + @n.xcore.xm6.nsg13_hv_pmos[gds] + @n.xcore.xm3.nsg13_hv_nmos[gds] + @n.xcore.xm4.nsg13_hv_pmos[gds]
let gm_ab = @n.xcore.xm3.nsg13_hv_nmos[gm] + @n.xcore.xm4.nsg13_hv_pmos[gm]
let gm_ba = @n.xcore.xm7.nsg13_hv_nmos[gm] + @n.xcore.xm8.nsg13_hv_pmos[gm]
let t_core = gm_ab/ga*gm_ba/gb
let gds_copy = @n.xcopy.xmn.nsg13_hv_nmos[gds] + @n.xcopy.xmp.nsg13_hv_pmos[gds]
let cgg_a = @n.xcore.xm1.nsg13_hv_nmos[cgg] + @n.xcore.xm2.nsg13_hv_pmos[cgg] + @n.xcore.xm3.nsg13_hv_nmos[cgg] + @n.xcore.xm4.nsg13_hv_pmos[cgg]
let cgg_b = @n.xcore.xm5.nsg13_hv_nmos[cgg] + @n.xcore.xm6.nsg13_hv_pmos[cgg] + @n.xcore.xm7.nsg13_hv_nmos[cgg] + @n.xcore.xm8.nsg13_hv_pmos[cgg]
let cgg_c = @n.xcopy.xmn.nsg13_hv_nmos[cgg] + @n.xcopy.xmp.nsg13_hv_pmos[cgg]
print vint_v vaq vbq i0n i0c gmid_a gmid_c gmid_cp gm_copy gm_ba ga gb t_core gds_copy cgg_a cgg_b cgg_c

* node-A pole, A current to the A-to-B inverter with B held
ac dec 50 1Meg 20g
let h = -i(vb)
let ph = 180/pi*cph(h)
let pha = -1
meas ac pha when ph=-45 fall=1
let hdc = abs(h[0])
print hdc pha
setplot op1

* A side range: A current swept with B held
save all @n.xcore.xm1.nsg13_hv_nmos[ids] @n.xcore.xm2.nsg13_hv_pmos[ids] @n.xcopy.xmn.nsg13_hv_nmos[ids] @n.xcopy.xmp.nsg13_hv_pmos[ids]
dc ia -200u 200u 1u
wrdata arange.dat v(a) @n.xcore.xm1.nsg13_hv_nmos[ids] @n.xcore.xm2.nsg13_hv_pmos[ids] i(vb)

* B side range: B swept around its quiescent level with A at rest
alter ia dc = 0
dc vbsrc 0.2 1.4 2m
wrdata brange.dat v(b) @n.xcopy.xmn.nsg13_hv_nmos[ids] @n.xcopy.xmp.nsg13_hv_pmos[ids] i(vc)
.endc
.end
