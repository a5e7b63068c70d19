bias start-up from a supply ramp and from the enable
VS VS 0 pwl(0 0 10u {vdd})
RS VS VDDA 1
VEN ENH 0 pwl(0 0 10u {vdd} 20u {vdd} 20.001u 0 30u 0 30.001u {vdd})
XB VDDA 0 ENH IBR IBV IBT bias

* receiving diodes
VMR IBR LR 0
VMV IBV LV 0
VMT IBT LT 0
XLR LR LR 0 0 sg13_hv_nmos w=20u l=0.45u
XLV LV LV 0 0 sg13_hv_nmos w=20u l=0.45u
XLT LT LT 0 0 sg13_hv_nmos w=20u l=0.45u

.option method=gear reltol=1e-4
.control
set numdgt=4
save i(vmr) i(vmv) i(vmt) i(vs) v(vdda)
foreach supply 3.0 3.3 3.6
  alterparam vdd = $supply
  reset
  tran 2n 40u 0 10n
  let vsupply = v(vdda)[length(v(vdda))-1]

  * settled values just before each switching event
  let enable = (time gt 30u)
  let final_ramp = mean(i(vmr) * (time gt 19u) * (time lt 20u)) / mean((time gt 19u) * (time lt 20u))
  let final_enable = mean(i(vmr) * (time gt 39u)) / mean(time gt 39u)
  let ibr_ua = 1e6*final_enable

  * last sample outside 1 % after each event, from the end of the ramp and from the enable edge
  let outside_ramp = abs(i(vmr) - final_ramp) gt 0.01*final_ramp
  let outside_enable = abs(i(vmr) - final_enable) gt 0.01*final_enable
  let settled_at_us = 1e6*vecmax(time * (time lt 20u) * outside_ramp)
  let settle_ramp_us = settled_at_us - 10
  if settle_ramp_us < 0
    let settle_ramp_us = 0
  end
  let settle_enable_us = 1e6*(vecmax(time * enable * outside_enable) - 30u)
  if final_ramp < 5u
    let settle_ramp_us = 999
  end
  if final_enable < 5u
    let settle_enable_us = 999
  end

  * off state between the enable edges
  let off = (time gt 28u) and (time lt 30u)
  let off_ibr_na = 1e9*vecmax(abs(i(vmr)) * off)
  let off_ibv_na = 1e9*vecmax(abs(i(vmv)) * off)
  let off_ibt_na = 1e9*vecmax(abs(i(vmt)) * off)
  let off_ivdda_na = 1e9*vecmax(abs(i(vs)) * off)
  let on_ivdda_ua = -1e6*mean(i(vs) * (time gt 39u)) / mean(time gt 39u)
  print vsupply ibr_ua settled_at_us settle_ramp_us settle_enable_us off_ibr_na off_ibv_na off_ibt_na off_ivdda_na on_ivdda_ua
end
.endc
.end
