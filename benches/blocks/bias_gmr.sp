bias core gm against the resistor over temperature
VS VS 0 {vdd}
RS VS VDDA 1
EEN ENH 0 VDDA 0 1
XB VDDA 0 ENH IBR IBV IBT bias

* receiving diodes
VMR IBR LR 0
VMV IBV LV 0
VMT IBT LT 0
XLR LR LR 0 0 sg13_hv_nmos w=20u l=0.45u
XLV LV LV 0 0 sg13_hv_nmos w=20u l=0.45u
XLT LT LT 0 0 sg13_hv_nmos w=20u l=0.45u

.control
set numdgt=5
foreach t -40 27 85
  option temp=$t
  op
  let ibr_ua = 1e6*i(vmr)
  let gm_r_core = @n.xb.xmna.nsg13_hv_nmos[gm]*v(xb.rs)/@n.xb.xmnb.nsg13_hv_nmos[ids]
  * xmna is 17.5 um wide
  let core_ua_per_um = 1e6*@n.xb.xmna.nsg13_hv_nmos[ids]/17.5
  echo "temp $t ibr_ua $&ibr_ua gm_r_core $&gm_r_core core_ua_per_um $&core_ua_per_um"
end
.endc
.end
