ladder noise as current at S, read through 5.56k as volts at OUT
vdd vdda 0 {vdd}
ib vdda ibr 10u
xrail vdda 0 vdda ibr vint vn rail
.param rng=0 code=16
vrg rangeh 0 {rng*vdd}
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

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
