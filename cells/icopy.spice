.subckt icopy B OUT VINT VSSA fingers=8
* output copy of the core current, fingers out of the core's 8 set the ratio
XMN OUT B VSSA VSSA sg13_hv_nmos w={fingers*1.75u} l=0.45u ng={fingers}    ; fingers/8 x 42u, unit finger of the core
XMP OUT B VINT VINT sg13_hv_pmos w={fingers*6u} l=0.45u ng={fingers}    ; fingers/8 x 42u, unit finger of the core
.ends icopy
