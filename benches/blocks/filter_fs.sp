whole filter with a full-scale tone at 0.93 of the ripple edge, distortion at OUT in both ranges
.param rng=0 code=16 vcm=1.4 amp=0 ftone=17e6
.param cv=1e-18
vvdda vdda 0 {vdd}
venh enh 0 {vdd}
vrangeh rangeh 0 {vdd*rng}
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vinp inp_src 0 dc {vcm} ac 0.5 sin({vcm} {amp/2} {ftone} 0)
vinn inn_src 0 dc {vcm} ac 0.5 180 sin({vcm} {-amp/2} {ftone} 0)
rinp inp_src inp 1k
rinn inn_src inn 1k

* the top level as in hoyladder.spice, with the control pins at VDDA level and current probes at A1 and S
xbias vdda 0 enh ibr ibv ibt bias
xrail vdda 0 enh ibr vint vn rail
xvtoi vdda 0 inp inn ibv iv vtoi
vpa iv a1 0
xi1 a1 b1 a2 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ1
xi2 a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2
xi3 a3 b3 b2 s3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ3
vps s3 s 0
xitov vdda 0 vn s out ibt enh itov
xw1 a1 0 cparasitic c=15f
xw2 a2 0 cparasitic c=15f
xw3 a3 0 cparasitic c=15f
xw4 s 0 cparasitic c=20f
xw5 vint 0 cparasitic c=60f
xw6 vn 0 cparasitic c=20f
xw7 ibr 0 cparasitic c=10f
xw8 ibv 0 cparasitic c=10f
xw9 ibt 0 cparasitic c=10f
xw10 enh 0 cparasitic c=10f
xw11 rangeh 0 cparasitic c=30f
xw12 t0 0 cparasitic c=30f
xw13 t1 0 cparasitic c=30f
xw14 t2 0 cparasitic c=30f
xw15 t3 0 cparasitic c=30f
xw16 t4 0 cparasitic c=30f
xw17 out 0 cparasitic c=20f
xcl out 0 cap_cmim w=25.8u l=25.8u

* with cv at 1 F VINT is held at its operating point, which separates the distortion that its ripple adds
cvint vint 0 {cv}

.control
set noaskquit
set appendwrite
set nfreqs = 7
* the code comes from code 16's cutoff at the corner itself and one lsb of 2.25 % of c, as in ripple_tau.sp
foreach band 0 1
  alterparam rng = $band
  alterparam code = 16
  alterparam amp = 0
  alterparam cv = 1e-18
  reset
  if $band = 0
    let target = 20e6
    let tone = 0.93*18.26e6
    let settle = 1u
  else
    let target = 5e6
    let tone = 0.93*4.57e6
    let settle = 2u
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
  set frequency = $&tone
  let stop = settle + 12/tone
  let step = 1/tone/100
  set tstop = $&stop
  set tstep = $&step
  destroy all
  foreach hold 1e-18 1
    alterparam code = $trimcode
    alterparam ftone = $frequency
    alterparam amp = 0.5
    alterparam cv = $hold
    reset
    save v(out) i(vpa) i(vps) v(vint)
    tran $tstep $tstop 0 $tstep
    echo "range $band code $trimcode tone $frequency vint capacitance $hold"
    fourier $frequency v(out) i(vpa) i(vps)
    write filter_fs.raw v(out) i(vpa) i(vps) v(vint)
    destroy all
  end
end
.endc
.end
