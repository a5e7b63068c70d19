whole filter ripple against the series time constant of the integ1 and integ3 banks, both ranges
* capbank now has the triode part of its zero (tm, 0.28 ns at tt, attempt 3 of doc/notes/ripple.md), which this deck leaves at its default; the figures that the notes quote from it were taken before that
.param rng=0 code=16 vcm=1.4
xdut vdda 0 dvdd inp inn out dvdd range trim4 trim3 trim2 trim1 trim0 hoyladder
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vinp inp_src 0 dc {vcm} ac 0.5
vinn inn_src 0 dc {vcm} ac 0.5 180
rinp inp_src inp 1k
rinn inn_src inn 1k
xcl out 0 cap_cmim w=25.8u l=25.8u
vrange range 0 {dvdd*rng}
vtrim4 trim4 0 {dvdd*floor(code/16)}
vtrim3 trim3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {dvdd*(code-2*floor(code/2))}

.control
set noaskquit
* the code comes from code 16's cutoff at the corner itself and one lsb of 2.25 % of c, so it can sit one
* code away from the trim bench's, which trims at 27 C and 3.3 V
foreach band 0 1
  alterparam rng = $band
  alterparam code = 16
  alterparam capbank tau = 0.2n
  reset
  if $band = 0
    let target = 20e6
  else
    let target = 5e6
  end
  let f3 = -1
  ac dec 50 10k 200Meg
  meas ac ref find vdb(out) at=10k
  let level = ref - 3
  meas ac f3 when vdb(out)=level fall=1
  let trim = floor(16 + (f3/target - 1)/0.0225 + 0.5)
  if f3 < 0
    let trim = -1
  end
  if trim < 0
    let trim = 0
  end
  if trim > 31
    let trim = 31
  end
  set trimcode = $&trim
  alterparam code = $trimcode
  destroy all
  foreach tauv 0.1n 0.15n 0.2n 0.25n 0.3n 0.35n 0.4n 0.45n 0.5n
    alterparam capbank tau = $tauv
    reset
    ac dec 50 10k 200Meg
    let f3 = -1
    let top = 99
    let bottom = -99
    meas ac ref find vdb(out) at=10k
    let level = ref - 3
    meas ac f3 when vdb(out)=level fall=1
    let edge = 0.913*f3
    meas ac top max vdb(out) from=10k to=$&edge
    meas ac bottom min vdb(out) from=10k to=$&edge
    let spread = top - bottom
    echo "range $band code $trimcode tau $tauv cutoff $&f3 ripple $&spread"
    destroy all
  end
end
.endc
.end
