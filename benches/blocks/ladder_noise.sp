ladder noise as current at S, read through 5.56k as volts at OUT
vdd vdda 0 {vdd}
ib vdda ibr 10u
xrail vdda 0 vdda ibr vint vn rail
vrg rangeh 0 {rng*vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
.param rng=0

iin 0 a1 dc 0 ac 1
xi1 a1 b1 a2 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ1
xi2 a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2
xi3 a3 b3 b2 s vint vdda 0 rangeh t0 t1 t2 t3 t4 integ3

* s held at vn, its current read as the voltage across the new 5.56k rf
vs s vsrc 0
es vsrc 0 vn 0 1
hout nout 0 vs 5.56k

.control
op
print v(vint) v(vn) -i(vdd)
noise v(nout) iin dec 20 1k 60Meg 1
setplot noise1
write ladder_noise.raw all
.endc
.end
