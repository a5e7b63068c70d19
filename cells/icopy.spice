.subckt icopy B OUT VINT VSSA fingers=8
* output copy, the b unit of the core repeated, so the ratio is the finger count
XMN OUT B VSSA VSSA sg13_hv_nmos w={fingers*1.75u} l=1.2u ng={fingers}    ; 4.0u a finger at tt, gm/id 8, 1.2u long for flicker and offset
XMP OUT B VINT VINT sg13_hv_pmos w={fingers*4.2u} l=0.8u ng={fingers}    ; 4.0u a finger, gm/id 8
.ends icopy
