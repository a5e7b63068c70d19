ladder at full scale with VINT held and one integrator's A side or node B scaled up, distortion at S against the unscaled ladder
* capbank now has the triode part of its zero (tm, 0.28 ns at tt, attempt 3 of doc/notes/ripple.md), which this deck leaves at its default; the figures that the notes quote from it were taken before that
vdd vdda 0 {vdd}
ib vdda ibr 10u
xrail vdda 0 vdda ibr vint vn rail
* VINT held at its operating point (1 F) separates the ladder's own distortion from what VINT's ripple adds
cvint vint 0 1
vrg rangeh 0 {rng*vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
.param rng=0 ftone=17e6 ipk=90u
.param ka1=1 kb1=1 ka2=1 kb2=1 ka3=1 kb3=1

* ka multiplies an integrator's a units, which halves the A side's excursion against its rest current at 2,
* kb multiplies every b unit and the bank, which halves the swing of node B; neither changes the ladder's
* small-signal response, so the change of distortion at S is that side's share
.subckt integ1s A1 B1 A2 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 ka=1 kb=1
Xcore A1 B1 VINT VSSA integ na={5*ka} nf={kb} nd={kb} stretch=1.27
Xown B1 B1 VINT VSSA icopy fingers={6*kb}
Xto2 B1 A2 VINT VSSA icopy fingers={12*kb}
Xbank B1 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={6.86p*kb} cpar={0.5p*kb}
XW1 A1 VSSA cparasitic c=8f
XW2 B1 VSSA cparasitic c=20f
.ends integ1s
.subckt integ2s A2 B2 B1 A3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 ka=1 kb=1
Xcore A2 B2 VINT VSSA integ na={6*ka} nf={2*kb} nd={2*kb} stretch=1.13
Xto1 B2 B1 VINT VSSA icopy fingers={10*kb}
Xto3 B2 A3 VINT VSSA icopy fingers={18*kb}
Xbank B2 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={11.23p*kb} cpar={1.04p*kb}
.ends integ2s
.subckt integ3s A3 B3 B2 S VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 ka=1 kb=1
Xcore A3 B3 VINT VSSA integ na={8*ka} nf={kb} nd={kb} stretch=1.35
Xown B3 B3 VINT VSSA icopy fingers={9*kb}
Xto2 B3 B2 VINT VSSA icopy fingers={10*kb}
Xout B3 S VINT VSSA icopy fingers={10*kb}
Xbank B3 VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 capbank c={10.29p*kb} cpar={0.68p*kb}
XW1 A3 VSSA cparasitic c=8f
XW2 B3 VSSA cparasitic c=20f
.ends integ3s

iin 0 a1 dc 0 sin(0 {ipk} {ftone} 0)
xi1 a1 b1 a2 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ1s ka={ka1} kb={kb1}
xi2 a2 b2 b1 a3 vint vdda 0 rangeh t0 t1 t2 t3 t4 integ2s ka={ka2} kb={kb2}
xi3 a3 b3 b2 s vint vdda 0 rangeh t0 t1 t2 t3 t4 integ3s ka={ka3} kb={kb3}
vs s vsrc 0
es vsrc 0 vn 0 1

.control
set noaskquit
set appendwrite
save i(vs)
foreach case 0 1 2 3 4 5 6
  alterparam ka1 = 1
  alterparam kb1 = 1
  alterparam ka2 = 1
  alterparam kb2 = 1
  alterparam ka3 = 1
  alterparam kb3 = 1
  if $case = 1
    alterparam ka1 = 2
  end
  if $case = 2
    alterparam kb1 = 2
  end
  if $case = 3
    alterparam ka2 = 2
  end
  if $case = 4
    alterparam kb2 = 2
  end
  if $case = 5
    alterparam ka3 = 2
  end
  if $case = 6
    alterparam kb3 = 2
  end
  reset
  tran 0.1n 1.5u 0 0.1n
  write ladder_fs_scale.raw i(vs)
  destroy all
end
.endc
.end
