bias operating point and supply rejection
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
op
let ibr_ua = 1e6*i(vmr)
let ibr_channel_ua = 1e6*@n.xb.xmqr.nsg13_hv_pmos[ids]
let ibv_ua = 1e6*i(vmv)
let ibt_ua = 1e6*i(vmt)
let ivdda_ua = -1e6*i(vs)
let vload = v(ibr)
let nb = v(xb.nb)
let nc = v(xb.nc)
let vdda_pb = v(vdda)-v(xb.pb)
let vdda_pc = v(vdda)-v(xb.pc)
let rs_mv = 1e3*v(xb.rs)
let st = v(xb.st)
print ibr_ua ibr_channel_ua ibv_ua ibt_ua ivdda_ua vload nb nc vdda_pb vdda_pc rs_mv st

* core gm against the resistor
let core_ua = 1e6*@n.xb.xmnb.nsg13_hv_nmos[ids]
let diode_side_ua = 1e6*@n.xb.xmna.nsg13_hv_nmos[ids]
let r_kohm = 1e-3*v(xb.rs)/@n.xb.xmnb.nsg13_hv_nmos[ids]
let gm_id_core = @n.xb.xmna.nsg13_hv_nmos[gm]/@n.xb.xmna.nsg13_hv_nmos[ids]
let gm_r_core = @n.xb.xmna.nsg13_hv_nmos[gm]*v(xb.rs)/@n.xb.xmnb.nsg13_hv_nmos[ids]
print core_ua diode_side_ua r_kohm gm_id_core gm_r_core

* margins of the cascoded devices
let na_sat = v(xb.na) - @n.xb.xmna.nsg13_hv_nmos[vdss]
let nm_sat = v(xb.nm) - v(xb.rs) - @n.xb.xmnb.nsg13_hv_nmos[vdss]
let nc_sat = v(xb.nb) - v(xb.na) - @n.xb.xmnc.nsg13_hv_nmos[vdss]
let pa_sat = v(vdda) - v(xb.pa) - @n.xb.xmpa.nsg13_hv_pmos[vdss]
let or_sat = v(vdda) - v(xb.or) - @n.xb.xmor.nsg13_hv_pmos[vdss]
let qr_sat = v(xb.or) - v(ibr) - @n.xb.xmqr.nsg13_hv_pmos[vdss]
print na_sat nm_sat nc_sat pa_sat or_sat qr_sat

* supply rejection
dc vs 3.0 3.6 0.02
let n = length(i(vmr)) - 1
let m = 0
let ibr_3v0_ua = 1e6*i(vmr)[m]
let ibr_3v6_ua = 1e6*i(vmr)[n]
let ibr_pct_per_v = 100*(i(vmr)[n]-i(vmr)[m])/(0.6*i(vmr)[m])
let ibv_pct_per_v = 100*(i(vmv)[n]-i(vmv)[m])/(0.6*i(vmv)[m])
let ibt_pct_per_v = 100*(i(vmt)[n]-i(vmt)[m])/(0.6*i(vmt)[m])
let vs_3v0 = v(vs)[m]
print vs_3v0 ibr_3v0_ua ibr_3v6_ua ibr_pct_per_v ibv_pct_per_v ibt_pct_per_v

.endc
.end
