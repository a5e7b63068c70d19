supply ripple of the rail at 1 MHz against the headroom of its pmos sources, with the rail's reference current moved
* the trim code is the one that the psrr bench finds at the corner; the common mode is its worse one
.param code=16 vcm=1.6 rng=1 extra=0

* the rail and the bias cell on one VDDA source, because XCX cancels the bias cell's ripple only while both see
* it, and every other block on another
vsrail vdda_rail 0 dc {vdd} ac 0
vsrest vdda 0 dc {vdd} ac 0
vdvdd dvdd 0 {dvdd}

ven en 0 {dvdd}
vrange range 0 {dvdd*rng}
vtrim4 trim4 0 {dvdd*floor(code/16)}
vtrim3 trim3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {dvdd*(code-2*floor(code/2))}
vinp inp_src 0 dc {vcm} ac 0
vinn inn_src 0 dc {vcm} ac 0 180
rinp inp_src inp 1k
rinn inn_src inn 1k
XCL out 0 cap_cmim w=25.8u l=25.8u

* the wiring of hoyladder; an ideal current added to IBR moves the rail's reference and nothing else
Xlen dvdd vdda 0 en enh lshift
Xlrange dvdd vdda 0 range rangeh lshift
Xlt0 dvdd vdda 0 trim0 t0 lshift
Xlt1 dvdd vdda 0 trim1 t1 lshift
Xlt2 dvdd vdda 0 trim2 t2 lshift
Xlt3 dvdd vdda 0 trim3 t3 lshift
Xlt4 dvdd vdda 0 trim4 t4 lshift
Xbias vdda_rail 0 enh ibr ibv ibt bias
Xrail vdda_rail 0 enh ibr_rail vint vn rail
Xvtoi vdda 0 inp inn ibv a1 vtoi
Xi1 a1 b1 a2 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ1
Xi2 a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2
Xi3 a3 b3 b2 s vint vdda 0 rangeh t0 t1 t2 t3 t4 integ3
Xitov vdda 0 vn s out ibt enh itov
vbibr ibr ibr_rail dc 0
iextra 0 ibr_rail dc {extra}

XW1 a1 0 cparasitic c=15f
XW2 a2 0 cparasitic c=15f
XW3 a3 0 cparasitic c=15f
XW4 s 0 cparasitic c=20f
XW5 vint 0 cparasitic c=60f
XW6 vn 0 cparasitic c=20f
XW7 ibr 0 cparasitic c=10f
XW8 ibv 0 cparasitic c=10f
XW9 ibt 0 cparasitic c=10f
XW10 enh 0 cparasitic c=10f
XW11 rangeh 0 cparasitic c=30f
XW12 t0 0 cparasitic c=30f
XW13 t1 0 cparasitic c=30f
XW14 t2 0 cparasitic c=30f
XW15 t3 0 cparasitic c=30f
XW16 t4 0 cparasitic c=30f
XW17 out 0 cparasitic c=20f

.control
set extras = ( -5e-6 -2.5e-6 0 2.5e-6 5e-6 )
foreach current $extras
  alterparam extra = $current
  reset
  setplot new
  set work = $curplot

  * operating point of the pmos sources into G and of the follower
  op
  set result = $curplot
  let reference = 1e6 * (i(vbibr) + $current)
  let source = 1e6 * @n.xrail.xmps1.nsg13_hv_pmos[ids]
  let drop = v(vdda_rail) - v(xrail.g)
  let saturation = @n.xrail.xmps1.nsg13_hv_pmos[vdss]
  let conductance = 1e6 * @n.xrail.xmps1.nsg13_hv_pmos[gds]
  let gate_drain = 1e15 * @n.xrail.xmps1.nsg13_hv_pmos[cdg]
  let follower = 1e6 * @n.xrail.xmf.nsg13_hv_nmos[ids]
  let rail = v(vint)
  setplot $work
  foreach name reference source drop saturation conductance gate_drain follower rail
    let op_$name = {$result}.$name
  end
  destroy $result

  * signal gain for 1 V of differential input
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  ac lin 1 1e6 1e6
  set result = $curplot
  let probe = v(out)
  setplot $work
  let signal = {$result}.probe
  destroy $result
  alter vinp acmag = 0
  alter vinn acmag = 0

  * ripple on the rail and the bias cell, then on every block
  alter vsrail acmag = 1
  ac lin 1 1e6 1e6
  set result = $curplot
  let probe = v(out)
  let ripple_gate = v(xrail.g)
  let ripple_vint = v(vint)
  let ripple_vn = v(vn)
  let ripple_p = v(xrail.p) - 1
  setplot $work
  let pair_out = {$result}.probe
  foreach name gate vint vn p
    let at_$name = {$result}.ripple_$name
  end
  destroy $result
  alter vsrest acmag = 1
  ac lin 1 1e6 1e6
  set result = $curplot
  let probe = v(out)
  setplot $work
  let whole_out = {$result}.probe
  destroy $result
  alter vsrail acmag = 0
  alter vsrest acmag = 0

  let margin = op_drop - op_saturation
  let gate_db = 20 * log10(mag(at_gate))
  let vint_db = 20 * log10(mag(at_vint))
  let vn_db = 20 * log10(mag(at_vn))
  let p_db = 20 * log10(mag(at_p))
  let pair_db = 20 * log10(mag(signal) / mag(pair_out))
  let whole_db = 20 * log10(mag(signal) / mag(whole_out))

  set printed = ( op_reference op_source op_drop op_saturation op_conductance op_gate_drain op_follower op_rail margin gate_db vint_db vn_db p_db pair_db whole_db )
  foreach name $printed
    if length($name) > 0
    else
      echo "extra $current: $name could not be read, no figure is printed for it"
      quit 1
    end
  end
  echo "extra $current reference $&op_reference uA, XMPS1 $&op_source uA, VDDA - G $&op_drop V, vdsat $&op_saturation V, margin $&margin V, gds $&op_conductance uS, cdg $&op_gate_drain fF, XMF $&op_follower uA, VINT $&op_rail V"
  echo "extra $current ripple of the rail and bias (dB of VDDA): G $&gate_db, VINT $&vint_db, VN $&vn_db, P less VDDA $&p_db; rejection rail and bias $&pair_db dB, whole $&whole_db dB"
end
.endc
.end
