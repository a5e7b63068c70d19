ladder at full scale: 90u peak into A1, branch currents against their rest values
vdd vdda 0 {vdd}
ib vdda ibr 10u
xrail vdda 0 vdda ibr vint vn rail
vrg rangeh 0 {rng*vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
.param rng=0 ftone=17e6 ipk=90u

iin 0 a1 dc 0 sin(0 {ipk} {ftone} 0)
xi1 a1 b1 a2 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ1
xi2 a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2
xi3 a3 b3 b2 s vint vdda 0 rangeh t0 t1 t2 t3 t4 integ3
vs s vsrc 0
es vsrc 0 vn 0 1

.control
save i(vs) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3)
+ @n.xi1.xcore.xm1.nsg13_hv_nmos[ids] @n.xi1.xcore.xm2.nsg13_hv_pmos[ids] @n.xi1.xcore.xm7.nsg13_hv_nmos[ids] @n.xi1.xcore.xm8.nsg13_hv_pmos[ids]
+ @n.xi2.xcore.xm1.nsg13_hv_nmos[ids] @n.xi2.xcore.xm2.nsg13_hv_pmos[ids] @n.xi2.xcore.xm7.nsg13_hv_nmos[ids] @n.xi2.xcore.xm8.nsg13_hv_pmos[ids]
+ @n.xi3.xcore.xm1.nsg13_hv_nmos[ids] @n.xi3.xcore.xm2.nsg13_hv_pmos[ids] @n.xi3.xcore.xm7.nsg13_hv_nmos[ids] @n.xi3.xcore.xm8.nsg13_hv_pmos[ids]
+ @n.xi1.xown.xmn.nsg13_hv_nmos[ids] @n.xi1.xown.xmp.nsg13_hv_pmos[ids] @n.xi1.xto2.xmn.nsg13_hv_nmos[ids] @n.xi1.xto2.xmp.nsg13_hv_pmos[ids]
+ @n.xi2.xto1.xmn.nsg13_hv_nmos[ids] @n.xi2.xto1.xmp.nsg13_hv_pmos[ids] @n.xi2.xto3.xmn.nsg13_hv_nmos[ids] @n.xi2.xto3.xmp.nsg13_hv_pmos[ids]
+ @n.xi3.xown.xmn.nsg13_hv_nmos[ids] @n.xi3.xown.xmp.nsg13_hv_pmos[ids] @n.xi3.xto2.xmn.nsg13_hv_nmos[ids] @n.xi3.xto2.xmp.nsg13_hv_pmos[ids]
+ @n.xi3.xout.xmn.nsg13_hv_nmos[ids] @n.xi3.xout.xmp.nsg13_hv_pmos[ids]
tran 0.1n 1.5u 0 0.1n
write ladder_fs.raw
.endc
.end
