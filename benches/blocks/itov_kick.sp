itov output current, slew and the kick of a sampling adc input

.subckt itov_load vdda s
EVINT vint 0 vref 0 1
IREF vdda vref dc 40u
XRP rmid rmid vref vref sg13_hv_pmos w=80u l=0.45u
XRN rmid rmid 0 0 sg13_hv_nmos w=14u l=0.45u
XCP s rmid vint vint sg13_hv_pmos w=80u l=0.45u
XCN s rmid 0 0 sg13_hv_nmos w=14u l=0.45u
.ends itov_load

* the amplifier alone, its inverting input driven od past vn, out held by vhold
.subckt itov_drive vdda vn out od=0
IIB vdda ib dc 10u
VOD inm vn dc {od}
XAMP vdda 0 vn inm out ib vdda 0 tia_amp
.ends itov_drive

* itov on integ3's copy with a dc signal current into s, its output into the adc input
* (switch, 1 pf and reset switch as in benches/adc.inc) or into a static 1 pf
.subckt itov_sampled vdda vn track reset rst out outs cs is=0
IIB vdda ib dc 10u
VIDD vdda vddi dc 0
XDUT vddi 0 vn s out ib vdda itov
XLD vdda s itov_load
ISIG 0 s dc {is}
XWO out 0 cparasitic c=20f
XST outs track cs 0 sg13_hv_nmos w=20u l=0.45u ng=4
XCS cs 0 cap_cmim w=25.8u l=25.8u
XSR cs reset rst 0 sg13_hv_nmos w=20u l=0.45u ng=4
XW1 cs 0 cparasitic c=10f
.ends itov_sampled

.subckt itov_static vdda vn out is=0 istep=0
IIB vdda ib dc 10u
XDUT vdda 0 vn s out ib vdda itov
XLD vdda s itov_load
ISIG 0 s dc {is} pulse({is} {is+istep} 20n 100p 100p 40n 200n)
XWO out 0 cparasitic c=20f
XCL out 0 cap_cmim w=25.8u l=25.8u
.ends itov_static

* supply, vn near the filter's rest level through 3k with the rail's decoupling, enh high
.param period=12.5n edge=200p track=0.45 resetstart=0.55 resetwidth=0.3 half=44.6u
VDD vdd_s 0 dc {vdd}
RDD vdd_s vdda 1
VVN vn_src 0 dc 0.82
RVN vn_src vn 3k
XCVN vn 0 cap_cmim w=30u l=30u

* bench clocks as in benches/adc_clock.inc, reset level for the mid case
VTRACK track_src 0 pulse(0 {vdd} {2*period} {edge} {edge} {track*period-edge} {period})
RTRACK track_src track 50
VRESET reset_src 0 pulse(0 {vdd} {2*period+resetstart*period} {edge} {edge} {resetwidth*period-edge} {period})
RRESET reset_src reset 50
VRSTMID rstmid 0 dc 0.82

* output current held at each level, 100 mv past the input either way
VHOLDK hk 0 dc 0.8
EHOLDS hs 0 hk 0 1
XSINK vdda vn hk itov_drive od=0.1
XSRC vdda vn hs itov_drive od=-0.1

* kick: out at vn + half scale, at vn, at vn - half scale, reset to vssa; and at vn reset to the rest level
VSH outh outsh dc 0
XKH vdda vn track reset 0 outh outsh csh itov_sampled is={-half}
VSM outm outsm dc 0
XKM vdda vn track reset 0 outm outsm csm itov_sampled is=0
VSL outl outsl dc 0
XKL vdda vn track reset 0 outl outsl csl itov_sampled is={half}
VSR outr outsr dc 0
XKR vdda vn track reset rstmid outr outsr csr itov_sampled is=0
XRH vdda vn refh itov_static is={-half}
XRM vdda vn refm itov_static is=0
XRL vdda vn refl itov_static is={half}
XRR vdda vn refr itov_static is=0

* slew: steps of half and full scale from vn + half scale
XSH vdda vn stepa itov_static is={-half} istep={2*half}
XSF vdda vn stepb itov_static is={-2*half} istep={4*half}

.option method=gear reltol=1e-4
.control
dc vholdk 0.2 1.4 0.1
let sink = -i(vholdk) * 1e6
let source = i(eholds) * 1e6
print v(hk) sink source

op
let mid = v(outm)
alter vrstmid dc = mid
let rest = v(outm)
echo "itov_kick_rest_v = $&rest"
let iq = i(v.xkm.vidd) * 1e6
echo "itov_kick_idd_ua = $&iq"

save v(outh) v(outm) v(outl) v(outr) v(csh) v(csm) v(csl) v(csr) v(refh) v(refm) v(refl) v(refr) v(stepa) v(stepb) i(vsh) i(vsm) i(vsl) i(vsr) i(v.xkh.vidd) i(v.xkl.vidd) v(xkh.xdut.xamp.gp) v(xkh.xdut.xamp.gn) v(xkl.xdut.xamp.gp) v(xkl.xdut.xamp.gn) v(track)
tran 5p 100n 0 20p
let period = 12.5e-9
let track = 0.45
let t0 = 4*period
let t1 = t0 + track*period
let tq = t0 - 0.1n
foreach case h m l r
  let before = -999
  let low = -999
  let high = -999
  let sampled = -999
  let ref = -999
  let charge = -999
  meas tran before find v(out$case) at=$&t0
  meas tran low min v(out$case) from=$&t0 to=$&t1
  meas tran high max v(out$case) from=$&t0 to=$&t1
  meas tran sampled find v(cs$case) at=$&t1
  meas tran charge integ i(vs$case) from=$&t0 to=$&t1
  meas tran ref find v(ref$case) at=$&t1
  let dip = (low - before) * 1000
  let rise = (high - before) * 1000
  let err = (sampled - ref) * 1000
  let pc = charge * 1e12
  echo "itov_kick_$case out before track $&before V, dip $&dip mV, rise $&rise mV, charge $&pc pC, track-end error $&err mV"
  echo "itov_kick_err_mv_$case = $&err"
end

* settling of the vssa kick at vn within the track phase, OUT against its static copy
let n = 1
while n <= 11
  let tn = t0 + n*0.5e-9
  let e = -999
  meas tran e find v(csm) at=$&tn
  let r = -999
  meas tran r find v(refm) at=$&tn
  let d = (e - r) * 1000
  let ns = (tn - t0) * 1e9
  echo "itov_kick_settle at $&ns ns after track start: $&d mV"
  let n = n + 1
end

* peak supply current as the vssa kick is taken, against the quiescent
let ipk = -999
meas tran ipk max i(v.xkh.vidd) from=$&t0 to=$&t1
let ipk_ua = ipk * 1e6
echo "itov_kick_peak_idd_ua = $&ipk_ua"

* slew of half- and full-scale steps, falling at 20 ns and rising at 60.1 ns
foreach s a b
  let fall = -999
  let rise = -999
  let hi = -999
  let lo = -999
  meas tran hi find v(step$s) at=19n
  meas tran lo find v(step$s) at=59n
  let ds = deriv(v(step$s))
  meas tran fall min ds from=20n to=30n
  meas tran rise max ds from=60n to=70n
  let fall_vus = fall / 1e6
  let rise_vus = rise / 1e6
  echo "itov_slew_$s from $&hi to $&lo V: falling $&fall_vus V/us, rising $&rise_vus V/us"
end
.endc
.end
