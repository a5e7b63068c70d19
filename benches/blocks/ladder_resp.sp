ladder response from A1 to S in both ranges at one code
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
vs s vsrc 0
es vsrc 0 vn 0 1
.control
ac dec 50 10k 200Meg
write ladder_resp.raw i(vs)
.endc
.end
