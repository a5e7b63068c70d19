whole filter after a RANGE edge, a TRIM step and a VDDA ramp with EN high, two quarter-scale tones at OUT
* code20 and code5 are the corner's trim codes, which python3 -m hoyladder.settling finds and sets
.param code20=16 code5=16 vcm=1.4
.param tevent=4u tramp=2u tone=0.125
.param case=1
.option method=gear reltol=1e-4

* per case: RANGE before and after the event, TRIM before and after, VDDA ramp or not, the new range's edge tone
.param rbefore={(case == 2) || (case == 5) ? 1 : 0}
.param rafter={(case == 1) || (case == 5) ? 1 : 0}
.param codeafter={rafter > 0.5 ? code5 : code20}
.param codebefore={case == 3 ? 16 : codeafter}
.param ramp={case >= 4 ? 1 : 0}
.param fedge={rafter > 0.5 ? 0.9*4.57e6 : 0.9*18.26e6}

* supplies through 1 ohm, VDDA ramping to its corner value at the event when ramp is set
vvdda vdda_s 0 pwl(0 {vdd*(1-ramp)} {tevent-tramp} {vdd*(1-ramp)} {tevent} {vdd})
rvdda vdda_s vdda 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
ven en 0 {dvdd}

* control pins from DVDD with 1 ns edges at the event
vrange range 0 pwl(0 {dvdd*rbefore} {tevent} {dvdd*rbefore} {tevent+1n} {dvdd*rafter})
vtrim4 trim4 0 pwl(0 {dvdd*floor(codebefore/16)} {tevent} {dvdd*floor(codebefore/16)} {tevent+1n} {dvdd*floor(codeafter/16)})
vtrim3 trim3 0 pwl(0 {dvdd*(floor(codebefore/8)-2*floor(codebefore/16))} {tevent} {dvdd*(floor(codebefore/8)-2*floor(codebefore/16))} {tevent+1n} {dvdd*(floor(codeafter/8)-2*floor(codeafter/16))})
vtrim2 trim2 0 pwl(0 {dvdd*(floor(codebefore/4)-2*floor(codebefore/8))} {tevent} {dvdd*(floor(codebefore/4)-2*floor(codebefore/8))} {tevent+1n} {dvdd*(floor(codeafter/4)-2*floor(codeafter/8))})
vtrim1 trim1 0 pwl(0 {dvdd*(floor(codebefore/2)-2*floor(codebefore/4))} {tevent} {dvdd*(floor(codebefore/2)-2*floor(codebefore/4))} {tevent+1n} {dvdd*(floor(codeafter/2)-2*floor(codeafter/4))})
vtrim0 trim0 0 pwl(0 {dvdd*(codebefore-2*floor(codebefore/2))} {tevent} {dvdd*(codebefore-2*floor(codebefore/2))} {tevent+1n} {dvdd*(codeafter-2*floor(codeafter/2))})

* 1 MHz and the edge tone, each a quarter of full scale differential, through 1 kOhm
vinp1 inp_tone 0 sin({vcm} {tone/2} 1Meg 0)
vinp2 inp_src inp_tone sin(0 {tone/2} {fedge} 0)
vinn1 inn_tone 0 sin({vcm} {-tone/2} 1Meg 0)
vinn2 inn_src inn_tone sin(0 {-tone/2} {fedge} 0)
rinp inp_src inp 1k
rinn inn_src inn 1k

XDUT vdda 0 dvdd inp inn out en range trim4 trim3 trim2 trim1 trim0 hoyladder
XCL out 0 cap_cmim w=25.8u l=25.8u

.control
set noaskquit
save v(out)

* 26 us after the event: every tone settled within 5 us at tt, and the last 6 us, which set the settled amplitude,
* start 20 us after it, almost nine time constants of the triode gates' 1 Mohm and 2 pF
* steps of at most 1 ns give 60 points a period of the 16.43 MHz tone, 2 ns 120 of the 4.11 MHz one
alterparam case=1
reset
tran 2n 30u 0 2n
write settle_range_down.raw v(out)

alterparam case=2
reset
tran 1n 30u 0 1n
write settle_range_up.raw v(out)

alterparam case=3
reset
tran 1n 30u 0 1n
write settle_trim.raw v(out)

alterparam case=4
reset
tran 1n 30u 0 1n
write settle_supply_20m.raw v(out)

alterparam case=5
reset
tran 2n 30u 0 2n
write settle_supply_5m.raw v(out)
.endc
.end
