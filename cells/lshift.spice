.subckt lshift DVDD VDDA VSSA A Y
* complement of A in the DVDD domain
XMLN AN A VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u    ; switching only, drives XMNB's gate
XMLP AN A DVDD DVDD sg13_lv_pmos w=1u l=0.13u    ; switching only

* latch
XMNA QB A VSSA VSSA sg13_hv_nmos w=2u l=0.45u    ; switching only, outruns XMPB with 1.08 v on its gate
XMNB Q AN VSSA VSSA sg13_hv_nmos w=2u l=0.45u    ; switching only, as XMNA
XMPQ Q QB VDDA VDDA sg13_hv_pmos w=0.3u l=1u    ; switching only, weak against XMNB
XMPB QB Q VDDA VDDA sg13_hv_pmos w=0.3u l=1u    ; switching only, weak against XMNA

* without DVDD both pull-downs are off and XMPD holds QB high. Y is taken from QB alone, since Q then floats.
XMPD QB DVDD VDDA VDDA sg13_hv_pmos w=0.3u l=20u    ; under 1u with A high, the full VDDA on its gate without DVDD

* output inverters
XMI1N X1 QB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    ; switching only
XMI1P X1 QB VDDA VDDA sg13_hv_pmos w=1u l=0.45u    ; switching only
XMI2N X2 X1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    ; switching only, fanout 4
XMI2P X2 X1 VDDA VDDA sg13_hv_pmos w=1.25u l=0.45u    ; switching only
XMI3N Y X2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u    ; switching only, 2 pF in about 8 ns at ss_hot
XMI3P Y X2 VDDA VDDA sg13_hv_pmos w=5u l=0.45u    ; switching only, 2 pF in about 11 ns at ss_hot

XW1 AN VSSA cparasitic c=2f
XW2 Q VSSA cparasitic c=2f
XW3 QB VSSA cparasitic c=2f
XW4 X1 VSSA cparasitic c=1f
XW5 X2 VSSA cparasitic c=2f
.ends lshift
