.subckt itov_fb OUT S VSSA
XRF OUT S VSSA rppd w=1u l=21.5u b=0 $ 5.6k, the vtoi degeneration unit, so gain tracks
XCF OUT S cap_cmim w=5.8u l=5.8u $ 52f, same time constant as before with half the resistor
.ends itov_fb
