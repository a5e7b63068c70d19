vtoi step response

* 0.4 v differential step at 1.4 v common mode, 0.2 ns edge
VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1
IIB vdda ib dc 10u
VCM cm 0 dc 1.4
VD vd 0 dc 0 pwl(0 -0.2 10n -0.2 10.2n 0.2)
EP inp_s cm vd 0 0.5
EN inn_s cm vd 0 -0.5
RP inp_s inp 1k
RN inn_s inn 1k
IREF vdda vref dc 40u
XRP rmid rmid vref vref sg13_hv_pmos w=80u l=0.45u
XRN rmid rmid 0 0 sg13_hv_nmos w=14u l=0.45u
EVINT vint 0 vref 0 1
XAP a a vint vint sg13_hv_pmos w=80u l=0.45u
XAN a a 0 0 sg13_hv_nmos w=14u l=0.45u
VOUT a iout dc 0
XDUT vdda 0 inp inn ib iout vtoi

.option method=gear reltol=1e-4
.control
save i(vout)
tran 5p 30n
let io = i(vout) * 1e6
let start = io[0]
let final = io[length(io) - 1]
let overshoot = (vecmax(io) - final) / (final - start) * 100
echo "vtoi_step_ua = $&final"
echo "vtoi_overshoot_pct = $&overshoot"
.endc
.end
