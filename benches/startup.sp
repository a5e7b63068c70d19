hoyladder startup: VDDA before DVDD, then EN, then a VDDA drop with EN held high
.param rng=0 code=16 vcm=1.4
.include benches/fixture.inc

vvdda vdda_s 0 pwl(0 0 2u {vdd} 17u {vdd} 18u 0 19u 0 21u {vdd})
rvdda vdda_s vdda 1
vdvdd dvdd_s 0 pwl(0 0 5u 0 6u {dvdd})
rdvdd dvdd_s dvdd 1
ven en 0 pwl(0 0 7u 0 7.001u {dvdd})
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}

.control
set noaskquit
tran 5n 31u 0 20n

* off current with DVDD absent, and OUT held low
meas tran ioff avg i(vvdda) from=4u to=4.9u
meas tran outoff max v(out) from=3u to=4.9u
let ioff_ua = -ioff*1e6
echo "vdda current without dvdd $&ioff_ua uA, out at most $&outoff V"

* settling after EN rises at 7 us and after VDDA returns at 21 us
meas tran out1 avg v(out) from=16.5u to=17u
meas tran ivdd1 avg i(vvdda) from=16.5u to=17u
meas tran out2 avg v(out) from=30.5u to=31u
meas tran ivdd2 avg i(vvdda) from=30.5u to=31u
let win1 = (time ge 7u) * (time le 17u)
let win2 = (time ge 21u)
let bad1 = (abs(v(out) - out1) gt 0.01) + (abs(i(vvdda) - ivdd1) gt 0.01*abs(ivdd1))
let bad2 = (abs(v(out) - out2) gt 0.01) + (abs(i(vvdda) - ivdd2) gt 0.01*abs(ivdd2))
let settle1 = vecmax(time * win1 * (bad1 gt 0)) - 7u
let settle2 = vecmax(time * win2 * (bad2 gt 0)) - 21u
let late1 = vecmax(time * (time ge 16u) * (time le 17u) * (bad1 gt 0))
let late2 = vecmax(time * (time ge 30u) * (bad2 gt 0))
if late1 > 0
  let settle1 = 999u
end
if late2 > 0
  let settle2 = 999u
end
let s1 = settle1*1e6
let s2 = settle2*1e6
echo "settling from EN $&s1 us, from the VDDA ramp $&s2 us, out $&out1 V and $&out2 V"
echo "out_q_v = $&out1"
if settle1 > settle2
  let startup = s1
else
  let startup = s2
end
echo "startup_us = $&startup"
.endc
.end
