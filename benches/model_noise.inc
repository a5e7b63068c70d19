* noise runs for the ladder model, added to benches/model_blocks.inc: each integrator's noise is referred to a current
* at its node B (ib1, ib2, ib3), and itov's is taken at outq

* a second itov for its own noise, its S driven by a replica of integ3's output copy from the quiet reference,
* because the real copy on S carries integ3's node B noise, which the integ3 run already counts
* its own bias cell, the two outputs that it does not need idle at VDDA
xbiasq vdda 0 vdda vdda vdda ibtq bias
xr3sn sq bq 0 0 sg13_hv_nmos w=17.5u l=1.2u ng=10
xr3sp sq bq vintq vintq sg13_hv_pmos w=42u l=0.8u ng=10
xitovq vdda 0 vn sq outq ibtq vdda itov
xwsq sq 0 cparasitic c=20f
xwoq outq 0 cparasitic c=20f
xclq outq 0 cap_cmim w=25.8u l=25.8u
isq 0 sq dc 0 ac 0
