supply ripple at 1 MHz split by the block that takes it in and by the node that carries it to OUT
* the trim codes are those that the psrr bench finds at the corner; the common mode is its worse one
.param code20=16 code5=16 vcm=1.6 rng=0
.param code={rng > 0.5 ? code5 : code20}

* one VDDA source for each block, so that the ripple reaches one at a time
vsbias vdda_bias 0 dc {vdd} ac 0
vsrail vdda_rail 0 dc {vdd} ac 0
vsvtoi vdda_vtoi 0 dc {vdd} ac 0
vsitov vdda_itov 0 dc {vdd} ac 0
vsen vdda_en 0 dc {vdd} ac 0
vsrange vdda_range 0 dc {vdd} ac 0
vstrim vdda_trim 0 dc {vdd} ac 0
vsbank vdda_bank 0 dc {vdd} ac 0
vdvdd dvdd 0 {dvdd}

* pins as the psrr bench drives them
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

* the wiring of hoyladder, with a 0 V source in each line between blocks that can carry a test voltage
* (vb...) or read a current, and a current source (ii...) for a test current into the receiving side
Xlen dvdd vdda_en 0 en enh lshift
Xlrange dvdd vdda_range 0 range rangeh lshift
Xlt0 dvdd vdda_trim 0 trim0 t0 lshift
Xlt1 dvdd vdda_trim 0 trim1 t1 lshift
Xlt2 dvdd vdda_trim 0 trim2 t2 lshift
Xlt3 dvdd vdda_trim 0 trim3 t3 lshift
Xlt4 dvdd vdda_trim 0 trim4 t4 lshift
Xbias vdda_bias 0 enh ibr ibv ibt bias
Xrail vdda_rail 0 enh ibr_rail vint vn rail
Xvtoi vdda_vtoi 0 inp inn ibv_vtoi a1_vtoi vtoi
Xi1 a1 b1 a2 vint1 vdda_bank 0 rangeh1 t0 t1 t2 t3 t4 integ1
Xi2 a2 b2 b1 a3 vint2 vdda_bank 0 rangeh2 t0 t1 t2 t3 t4 integ2
Xi3 a3 b3 b2 s vint3 vdda_bank 0 rangeh3 t0 t1 t2 t3 t4 integ3
Xitov vdda_itov 0 vn_itov s out ibt_itov enh itov

vbint1 vint vint1 dc 0 ac 0
vbint2 vint vint2 dc 0 ac 0
vbint3 vint vint3 dc 0 ac 0
vbvn vn vn_itov dc 0 ac 0
vbrange1 rangeh rangeh1 dc 0 ac 0
vbrange2 rangeh rangeh2 dc 0 ac 0
vbrange3 rangeh rangeh3 dc 0 ac 0
vba1 a1_vtoi a1 dc 0
vbibr ibr ibr_rail dc 0
vbibv ibv ibv_vtoi dc 0
vbibt ibt ibt_itov dc 0
iia1 0 a1 dc 0 ac 0
iiibr 0 ibr_rail dc 0 ac 0
iiibv 0 ibv_vtoi dc 0 ac 0
iiibt 0 ibt_itov dc 0 ac 0
iib1 0 b1 dc 0 ac 0
iib2 0 b2 dc 0 ac 0
iib3 0 b3 dc 0 ac 0

* wire loads of hoyladder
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
set supplies = ( vsbias vsrail vsvtoi vsitov vsen vsrange vstrim vsbank )
set tests = ( vbint1 vbint2 vbint3 vbvn vbrange1 vbrange2 vbrange3 iia1 iiibr iiibv iiibt iib1 iib2 iib3 )

foreach range 0 1
  alterparam rng = $range
  reset

  * results of each range go in a fresh plot and every analysis plot is destroyed once read, so that a vector
  * that can't be read is missing, and fails the check below, rather than left over from an earlier run
  setplot new
  set work = $curplot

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

  * ripple on every block at once, as in the psrr bench
  foreach source $supplies
    alter $source acmag = 1
  end
  ac lin 1 1e6 1e6
  set result = $curplot
  let probe = v(out)
  let ripple_vint = v(vint)
  let ripple_vn = v(vn)
  let ripple_gate = v(xrail.g)
  let ripple_rangeh = v(rangeh)
  let ripple_filter = v(xi2.rg)
  let ripple_a1 = i(vba1)
  let ripple_ibr = i(vbibr)
  let ripple_ibv = i(vbibv)
  let ripple_ibt = i(vbibt)

  * the bank current that VINT alone drives into B through the capacitors returned to it, read across the
  * 55 mOhm inside each cap_cmim and scaled by VINT over the voltage across the capacitor
  let plate_1 = (v(xi1.xbank.xcv.1) - v(xi1.xbank.tb)) / 0.055 * v(vint1) / (v(vint1) - v(xi1.xbank.xcv.1))
  let plate_2 = (v(xi2.xbank.xcv.1) - v(xi2.xbank.tb)) / 0.055 * v(vint2) / (v(vint2) - v(xi2.xbank.xcv.1))
  let plate_3 = (v(xi3.xbank.xcv.1) - v(xi3.xbank.tb)) / 0.055 * v(vint3) / (v(vint3) - v(xi3.xbank.xcv.1))
  let copy_1 = (v(xi1.xbank.xcrv.1) - v(xi1.xbank.ct)) / 0.055 * v(vint1) / (v(vint1) - v(xi1.xbank.xcrv.1))
  let copy_2 = (v(xi2.xbank.xcrv.1) - v(xi2.ct)) / 0.055 * v(vint2) / (v(vint2) - v(xi2.xbank.xcrv.1))
  let copy_3 = (v(xi3.xbank.xcrv.1) - v(xi3.xbank.ct)) / 0.055 * v(vint3) / (v(vint3) - v(xi3.xbank.xcrv.1))
  setplot $work
  let total = {$result}.probe
  foreach name vint vn gate rangeh filter a1 ibr ibv ibt
    let at_$name = {$result}.ripple_$name
  end

  * the range copies take VINT's share into node B only when their switch is on
  foreach k 1 2 3
    let bank_$k = {$result}.plate_$k + $range * {$result}.copy_$k
  end
  destroy $result
  foreach source $supplies
    alter $source acmag = 0
  end

  * ripple on one block at a time
  foreach source $supplies
    alter $source acmag = 1
    ac lin 1 1e6 1e6
    set result = $curplot
    let probe = v(out)
    let ripple_a1 = i(vba1)
    let ripple_vint = v(vint)
    let ripple_vn = v(vn)
    setplot $work
    let out_$source = {$result}.probe
    let a1_$source = {$result}.ripple_a1
    let vint_$source = {$result}.ripple_vint
    let vn_$source = {$result}.ripple_vn
    destroy $result
    alter $source acmag = 0
  end

  * a test voltage or current at one receiving node, clean supplies
  foreach source $tests
    alter $source acmag = 1
    ac lin 1 1e6 1e6
    set result = $curplot
    let probe = v(out)
    let drive_vbint1 = v(vint1)
    let drive_vbint2 = v(vint2)
    let drive_vbint3 = v(vint3)
    let drive_vbvn = v(vn_itov)
    let drive_vbrange1 = v(rangeh1)
    let drive_vbrange2 = v(rangeh2)
    let drive_vbrange3 = v(rangeh3)
    let drive_iia1 = 1 + i(vba1)
    let drive_iiibr = 1 + i(vbibr)
    let drive_iiibv = 1 + i(vbibv)
    let drive_iiibt = 1 + i(vbibt)
    let drive_iib1 = 1
    let drive_iib2 = 1
    let drive_iib3 = 1
    setplot $work
    let gain_$source = {$result}.probe / {$result}.drive_$source
    destroy $result
    alter $source acmag = 0
  end

  * each entry node's ripple in the full run times its own transfer to OUT
  let via_vint1 = at_vint * gain_vbint1
  let via_vint2 = at_vint * gain_vbint2
  let via_vint3 = at_vint * gain_vbint3
  let via_bank1 = bank_1 * gain_iib1
  let via_bank2 = bank_2 * gain_iib2
  let via_bank3 = bank_3 * gain_iib3
  let via_branch1 = via_vint1 - via_bank1
  let via_branch2 = via_vint2 - via_bank2
  let via_branch3 = via_vint3 - via_bank3
  let via_vn = at_vn * gain_vbvn
  let via_rangeh1 = at_rangeh * gain_vbrange1
  let via_rangeh2 = at_rangeh * gain_vbrange2
  let via_rangeh3 = at_rangeh * gain_vbrange3
  let via_a1 = at_a1 * gain_iia1
  let via_ibt = at_ibt * gain_iiibt
  let via_itov = out_vsitov
  let via_trim = out_vstrim
  let via_en = out_vsen
  let via_bankpin = out_vsbank
  let entries = via_vint1 + via_vint2 + via_vint3 + via_vn + via_rangeh1 + via_rangeh2 + via_rangeh3 + via_a1 + via_ibt + via_itov + via_trim + via_en + via_bankpin
  let rail_bias = out_vsbias + out_vsrail
  let blocks = out_vsbias + out_vsrail + out_vsvtoi + out_vsitov + out_vsen + out_vsrange + out_vstrim + out_vsbank

  * dB under full scale through the signal gain, the same ripple as current at S (90 uA peak for 0.5 V in),
  * and the phase against the whole filter's ripple
  set paths = ( total blocks entries rail_bias out_vsbias out_vsrail out_vsvtoi out_vsitov out_vsen out_vsrange out_vstrim out_vsbank via_vint1 via_vint2 via_vint3 via_bank1 via_bank2 via_bank3 via_branch1 via_branch2 via_branch3 via_vn via_rangeh1 via_rangeh2 via_rangeh3 via_a1 via_ibt )
  let signal_gain = mag(signal)
  foreach name $paths
    let db_$name = 20 * log10(mag(signal) / mag($name))
    let ua_$name = 180 * mag($name / signal)
    let deg_$name = 180 / pi * cph($name / total)
  end

  * ripple on the lines between blocks, per volt of VDDA
  let vint_db = 20 * log10(mag(at_vint))
  let vint_rail_db = 20 * log10(mag(vint_vsrail))
  let vint_bias_db = 20 * log10(mag(vint_vsbias))
  let vint_pair_db = 20 * log10(mag(vint_vsrail + vint_vsbias))
  let vn_db = 20 * log10(mag(at_vn))
  let vn_rail_db = 20 * log10(mag(vn_vsrail))
  let gate_db = 20 * log10(mag(at_gate))
  let rangeh_db = 20 * log10(mag(at_rangeh))
  let filter_db = 20 * log10(mag(at_filter))
  let a1_ua = 1e6 * mag(at_a1)
  let a1_vtoi_ua = 1e6 * mag(a1_vsvtoi)
  let a1_bias_ua = 1e6 * mag(a1_vsbias)
  let ibr_ua = 1e6 * mag(at_ibr)
  let ibv_ua = 1e6 * mag(at_ibv)
  let ibt_ua = 1e6 * mag(at_ibt)
  foreach k 1 2 3
    let bank_ua_$k = 1e6 * mag(bank_$k)
    let vint_to_b_$k = 1e6 * mag(bank_$k / at_vint)
  end

  * nothing is printed for a range until every figure of it has been read
  set printed = ( signal_gain vint_db vint_rail_db vint_bias_db vint_pair_db vn_db vn_rail_db gate_db rangeh_db filter_db a1_ua a1_vtoi_ua a1_bias_ua ibr_ua ibv_ua ibt_ua bank_ua_1 bank_ua_2 bank_ua_3 vint_to_b_1 vint_to_b_2 vint_to_b_3 )
  foreach name $paths
    set printed = ( $printed db_$name ua_$name deg_$name )
  end
  foreach name $printed
    if length($name) > 0
    else
      echo "range $range: $name could not be read, no figure is printed for this range"
      quit 1
    end
  end

  echo "range $range signal gain $&signal_gain"
  foreach name $paths
    unlet db ua deg
    let db = db_$name
    let ua = ua_$name
    let deg = deg_$name
    echo "range $range $name rejection $&db dB at S $&ua uA/V phase $&deg deg"
  end
  echo "range $range VINT $&vint_db dB (rail alone $&vint_rail_db, bias alone $&vint_bias_db, both $&vint_pair_db), VN $&vn_db dB (rail alone $&vn_rail_db), follower gate $&gate_db dB"
  echo "range $range RANGEH $&rangeh_db dB, integ2 RANGE gate after its filter $&filter_db dB"
  echo "range $range vtoi into A1 $&a1_ua uA/V (vtoi alone $&a1_vtoi_ua, bias alone $&a1_bias_ua), bias lines IBR $&ibr_ua IBV $&ibv_ua IBT $&ibt_ua uA/V"
  foreach k 1 2 3
    unlet bank_ua vint_to_b
    let bank_ua = bank_ua_$k
    let vint_to_b = vint_to_b_$k
    echo "range $range integ$k bank current from VINT $&bank_ua uA/V of VDDA, $&vint_to_b uA per V of VINT"
  end
end
.endc
.end
