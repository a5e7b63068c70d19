hoyladder power: quiescent supply power, enabled, code 16
.param rng=0 code=16 vcm=1.4
.csparam supply={vdd}
.csparam core_supply={dvdd}
.include benches/fixture.inc

vvdda vdda_s 0 pwl(0 0 1u {vdd})
rvdda vdda_s vdda 1
vdvdd dvdd_s 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_s dvdd 1
ven en 0 pwl(0 0 1.2u 0 1.201u {dvdd})
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}

.control
set noaskquit
tran 5n 8u 0 20n
meas tran ivdda avg i(vvdda) from=6u to=8u
meas tran idvdd avg i(vdvdd) from=6u to=8u
let power = -(ivdda*supply + idvdd*core_supply)*1e3
echo "vdda current $&ivdda A, dvdd current $&idvdd A"
echo "power_mw = $&power"
.endc
.end
