level shifter without DVDD, from a wrong initial state, and switching
VS VS 0 pwl(0 0 10u {vdd})
RS VS VDDA 1
VD DV 0 pwl(0 0 14u 0 15u {dvdd})
RD DV DVDD 1
VA A 0 pwl(0 0 17u 0 17.001u {dvdd} 19u {dvdd} 19.001u 0 21u 0 21.001u {dvdd})
XL DVDD VDDA 0 A Y lshift
CL Y 0 2p

* second copy on a supply that is up from the start, its latch set the wrong way
VS2 VS2 0 {vdd}
RS2 VS2 VDDA2 1
XL2 DVDD VDDA2 0 A Y2 lshift
CL2 Y2 0 2p
.ic v(xl2.q)={vdd} v(xl2.qb)=0 v(xl2.x1)={vdd} v(xl2.x2)=0 v(y2)={vdd}

.option method=gear reltol=1e-4
.control
set numdgt=4
save v(y) v(y2) v(a) v(vdda) v(dvdd) i(vs) i(vs2)
tran 0.1n 22u 0 2n
let vsupply = v(vdda)[length(v(vdda))-1]
let vcore = v(dvdd)[length(v(dvdd))-1]
let half_a = vcore/2
let half_y = vsupply/2
let low_y = 0.1*vsupply
let high_y = 0.9*vsupply

* without DVDD
let y_max_no_dvdd = 999
let y_max_dvdd_ramp = 999
meas tran y_max_no_dvdd max v(y) from=0 to=14u
meas tran y_max_dvdd_ramp max v(y) from=14u to=17u
let ivdda_no_dvdd_ua = 999
meas tran ivdda_no_dvdd avg i(vs) from=12u to=14u
let ivdda_no_dvdd_ua = -1e6*ivdda_no_dvdd

* wrong initial state
let y2_start = v(y2)[0]
let y2_fall_ns = 999
meas tran y2_fall when v(y2)=$&half_y fall=1
let y2_fall_ns = 1e9*y2_fall
let y2_max_after_1us = 999
meas tran y2_max_after_1us max v(y2) from=1u to=14u
let ivdda2_no_dvdd_ua = 999
meas tran ivdda2_no_dvdd avg i(vs2) from=12u to=14u
let ivdda2_no_dvdd_ua = -1e6*ivdda2_no_dvdd

* delays and edges with 2 pF
let tpd_rise_ns = 999
let tpd_fall_ns = 999
meas tran a_rise when v(a)=$&half_a rise=1 from=16u
meas tran y_rise when v(y)=$&half_y rise=1 from=16u
meas tran a_fall when v(a)=$&half_a fall=1 from=18u
meas tran y_fall when v(y)=$&half_y fall=1 from=18u
let tpd_rise_ns = 1e9*(y_rise - a_rise)
let tpd_fall_ns = 1e9*(y_fall - a_fall)
let edge_rise_ns = 999
let edge_fall_ns = 999
meas tran y_10r when v(y)=$&low_y rise=1 from=16u
meas tran y_90r when v(y)=$&high_y rise=1 from=16u
meas tran y_90f when v(y)=$&high_y fall=1 from=18u
meas tran y_10f when v(y)=$&low_y fall=1 from=18u
let edge_rise_ns = 1e9*(y_90r - y_10r)
let edge_fall_ns = 1e9*(y_10f - y_90f)

* static current with DVDD up
meas tran ivdda_high avg i(vs) from=18.5u to=19u
meas tran ivdda_low avg i(vs) from=20.5u to=21u
let ivdda_a_high_ua = -1e6*ivdda_high
let ivdda_a_low_ua = -1e6*ivdda_low

print vsupply vcore y_max_no_dvdd y_max_dvdd_ramp ivdda_no_dvdd_ua y2_start y2_fall_ns y2_max_after_1us ivdda2_no_dvdd_ua
print tpd_rise_ns tpd_fall_ns edge_rise_ns edge_fall_ns ivdda_a_high_ua ivdda_a_low_ua
.endc
.end
