hoyladder func: 1 MHz half-scale tone after a supply ramp, 20 MHz range, code 16
.param rng=0 code=16 vcm=1.4
.include benches/fixture.inc

* supplies ramp together, EN follows
vvdda vdda_s 0 pwl(0 0 1u {vdd})
rvdda vdda_s vdda 1
vdvdd dvdd_s 0 pwl(0 0 1u {dvdd})
rdvdd dvdd_s dvdd 1
ven en 0 pwl(0 0 1.2u 0 1.201u {dvdd})

* 0.5 Vpp differential at 1 MHz
vinp inp_src 0 sin({vcm} 0.125 1Meg 2u)
vinn inn_src 0 sin({vcm} -0.125 1Meg 2u)

.control
set noaskquit
let worst = 0
foreach cm 1.2 1.6
  alterparam vcm = $cm
  reset
  tran 5n 8u 0 5n
  let window = time ge 6u
  let vmax = vecmax(v(out)*window)
  let vmin = vecmin(v(out) + 10*(1 - window))
  if vmax > vmin
    let gain = 20*log10((vmax - vmin)/0.5)
  else
    let gain = -999
  end
  echo "case vcm $cm gain $&gain dB"
  if abs(gain) > abs(worst)
    let worst = gain
  end
end
echo "gain_db = $&worst"
.endc
.end
