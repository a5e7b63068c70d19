.subckt tia_amp VDDA VSSA INP INM OUT IB ENH ENB

* bias
XMB0 IB IB VSSA VSSA sg13_hv_nmos w=10u l=2u ng=5 $ 10u from ib, gm/id 9, 2u a finger
XMB1 BP0 IB VSSA VSSA sg13_hv_nmos w=4u l=2u ng=2 $ 4.3u, feeds the pmos reference
XMPB BP0 BP0 VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ 4.3u, gm/id 9, pmos reference, about 2u a finger
XMPV VCN BP0 VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ 4.3u, feeds the nmos cascode gate
XMNV1 VCN VCN VCM VSSA sg13_hv_nmos w=1.5u l=0.45u $ 4.3u, gm/id 13, near the density of the mirror cascodes
XMNV2 VCM VCN VSSA VSSA sg13_hv_nmos w=0.5u l=2u $ 4.3u, triode, sets the mirror drains near 0.36 v

* input stage
XMT TAIL BP0 VDDA VDDA sg13_hv_pmos w=240u l=1u ng=60 $ 129u, gm/id 9, three times the slew into xcc that the adc's kick takes
XM1A GN INP TAIL TAIL sg13_hv_pmos w=24u l=0.45u ng=4 $ 64u, kept at its size so that gm rises less than the slew rate
XM1B XD INM TAIL TAIL sg13_hv_pmos w=24u l=0.45u ng=4 $ 64u, matches xm1a
XM4B XD VCN CB VSSA sg13_hv_nmos w=24u l=0.45u ng=6 $ 64u, mirror cascode
XM4A GN VCN CA VSSA sg13_hv_nmos w=24u l=0.45u ng=6 $ 64u, cascode, its source takes the compensation current
XM3B CB XD VSSA VSSA sg13_hv_nmos w=24u l=2u ng=6 $ 64u, long for flicker, low-voltage cascode mirror input
XM3A CA XD VSSA VSSA sg13_hv_nmos w=24u l=2u ng=6 $ 64u, mirror output

* class-ab control, a floating source between the output gates
XMIA GP BP0 VDDA VDDA sg13_hv_pmos w=16u l=1u ng=4 $ 8.6u into gp, gm/id 9, four reference fingers
XMIB GN IB VSSA VSSA sg13_hv_nmos w=8u l=2u ng=4 $ 7.9u out of gn, gm/id 9, four reference fingers
XMAN GP VBN GN VSSA sg13_hv_nmos w=2u l=0.45u $ 5.2u at rest, gm/id 14, part of the floating current
XMAP GN VBP GP VDDA sg13_hv_pmos w=6u l=0.45u $ 3.3u at rest, gm/id 13, the rest
XCAB GP GN cap_cmim w=8u l=8u $ 100f, moves both gates together above the floating source's pole

* translinear references, one output finger under a replica of xman and of xmap
XMSN VBN BP0 VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ 4.3u into the nmos stack
XMRN2 VBN VBN NR VSSA sg13_hv_nmos w=2u l=0.45u $ 4.3u, replica of xman
XMRN1 NR NR VSSA VSSA sg13_hv_nmos w=5u l=0.45u $ 4.3u, one finger of xm5, which idles at 100u
XMSP VBP IB VSSA VSSA sg13_hv_nmos w=4u l=2u ng=2 $ 4.1u out of the pmos stack
XMRP2 VBP VBP PR VDDA sg13_hv_pmos w=6u l=0.45u $ 4.1u, replica of xmap
XMRP1 PR PR VDDA VDDA sg13_hv_pmos w=5u l=0.45u $ 4.1u, one finger of xm6, which idles at 100u

* output stage
XM5 OUT GN VSSA VSSA sg13_hv_nmos w=90u l=0.45u ng=18 $ 100u at rest, gm/id 17, 18 fingers hold the output pole over the faster loop
XM6 OUT GP VDDA VDDA sg13_hv_pmos w=90u l=0.45u ng=18 $ 100u at rest, gm/id 10, sources the adc's kick

* bias decoupling, the cascode gate and the references otherwise add noise above 1 mhz
XCVN VCN VSSA cap_cmim w=14u l=14u $ 300f
XCBP BP0 VDDA cap_cmim w=14u l=14u $ 300f
XCIB IB VSSA cap_cmim w=14u l=14u $ 300f

* compensation into the cascode source
XCC CA OUT cap_cmim w=19u l=19u $ 550f, 45 degrees or more at ss_cold with the faster input stage (470f gave 42.8)

* off state
* every gate is driven to its off rail, or the floating source carries current from gp into the input pair
XMOFF GP ENH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ off in operation, xm6 off
XMOFB BP0 ENH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ off in operation, pmos sources off
XMOFP VBP ENH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ off in operation, xmap off
XMOFN VBN ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ off in operation, xman off
XMOFG GN ENB VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ off in operation, xm5 off

* wire loads
XW1 BP0 VSSA cparasitic c=5f
XW2 VCN VSSA cparasitic c=3f
XW3 VCM VSSA cparasitic c=1f
XW4 TAIL VSSA cparasitic c=3f
XW5 GN VSSA cparasitic c=4f
XW6 GP VSSA cparasitic c=4f
XW7 XD VSSA cparasitic c=2f
XW8 CA VSSA cparasitic c=2f
XW9 CB VSSA cparasitic c=1f
XW10 VBN VSSA cparasitic c=2f
XW11 VBP VSSA cparasitic c=2f
XW12 NR VSSA cparasitic c=1f
XW13 PR VSSA cparasitic c=1f
.ends tia_amp
