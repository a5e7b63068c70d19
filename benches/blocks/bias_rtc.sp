bias resistor drift over temperature
IR 0 TOP 10u
XR TOP MID 0 0 bias_res

.control
set numdgt=5
dc temp -40 85 1
let rp = (v(top)-v(mid))/10u
let rh = v(mid)/10u
let rs = v(top)/10u
let n = length(rs) - 1
let at27 = 67

* rppd share that levels the ends, and what the cell's split leaves
let dp = (rp[n]-rp[0])/rp[at27]
let dh = (rh[n]-rh[0])/rh[at27]
let share = -dh/(dp-dh)
let ratio_best = share/(1-share)
let ratio_cell = rp[at27]/rh[at27]
let r27_kohm = rs[at27]/1e3
let span_ppm_per_k = 1e6*(vecmax(rs)-vecmin(rs))/(125*rs[at27])
let ends_ppm_per_k = 1e6*(rs[n]-rs[0])/(125*rs[at27])
let rppd_ppm_per_k = 1e6*dp/125
let rhigh_ppm_per_k = 1e6*dh/125
print r27_kohm ratio_cell ratio_best span_ppm_per_k ends_ppm_per_k rppd_ppm_per_k rhigh_ppm_per_k
.endc
.end
