.subckt itov_fb OUT S VSSA
XRF OUT S VSSA rppd w=1u l=23.3u b=0 $ 6.05k, the vtoi degeneration unit's width so gain tracks, 8.3 % long for the ladder's 0.69 dB loss
XCF OUT S cap_cmim w=5.57u l=5.57u $ 47f, the time constant of 5.6k and 52f
.ends itov_fb
