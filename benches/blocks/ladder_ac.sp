ladder with bench sources around it
vdd vdda 0 {vdd}
ib vdda ibr 10u
xrail vdda 0 vdda ibr vint vn rail
vrg rangeh 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
* input current into A1 from a high-impedance bench source
iin 0 a1 dc 0 ac 1u
xi1 a1 b1 a2 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ1
xi2 a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2
xi3 a3 b3 b2 s vint vdda 0 rangeh t0 t1 t2 t3 t4 integ3
vs s vsrc 0
es vsrc 0 vn 0 1
.control
op
print v(vint) v(vn) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) i(vs) -i(vdd)
print @n.xi1.xcore.xm7.nsg13_hv_nmos[gm] @n.xi1.xcore.xm8.nsg13_hv_pmos[gm] @n.xi1.xcore.xm7.nsg13_hv_nmos[ids]
print @n.xi1.xcore.xm5.nsg13_hv_nmos[gds] @n.xi1.xcore.xm5.nsg13_hv_nmos[gm] 
ac dec 40 100k 200Meg
let h = i(vs)/1u
meas ac h0 find vdb(h) at=100k
let hm = vdb(h)
meas ac hmax max hm
meas ac f3 when hm=-9.0206 fall=1
print h0 hmax f3
.endc
.end
