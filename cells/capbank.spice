.subckt capbank TOP VINT VDDA VSSA RANGEH T0 T1 T2 T3 T4 c=10p cpar=0.6p tau=0.1n tm=0.28n
* capbank_core's bank with a triode nmos in series with the zero resistor, so that the zero follows the delays it offsets
* c is the total at TOP for code 16 in the 20 MHz range, cpar what the core, copies and wiring add there
* tau is the zero of the resistor alone, tm that of the triode at tt
.param side_v = {sqrt(0.44*c/1.5e-3)}
.param side_g = {sqrt((0.186*c - cpar)/1.5e-3)}
.param side_u = {sqrt(0.0225*c/1.5e-3)}
.param wsw = {4.2e7*0.0225*c}

* series zero, a fixed part and a triode part whose resistance rises with temperature and in the slow corner as the delays do
XMZ TOP GZ TZ VSSA sg13_hv_nmos w={1.85e-3*c/tm} l=0.45u ng={max(1, ceil(1.85e-3*c/tm/10u))}    ; 1850 ohm um at tt with its gate at VDDA and its channel at 0.85 V, 2.4 times as much at ss_hot as at ff_cold
XRZ TZ TB VSSA rppd w={5.9e-4*c/tau} l=2u b=0    ; tau over c ohms
XRG VDDA GZ VSSA rhigh w=0.5u l=155u b=0    ; 1 Mohm, with XCZ a pole near 70 kHz that keeps VDDA ripple off the triode's gate
XCZ GZ VSSA cap_cmim w=36u l=36u    ; 2 pF

* fixed part, split between VINT and VSSA so that a VDDA ripple on VINT puts no current into B
* B follows half of VINT, and the trimmed codes run from 8 to 25 over the corners, so 0.44 c is the measured best compromise
XCV TB VINT cap_cmim w={side_v} l={side_v}    ; 0.44 c
XCG TB VSSA cap_cmim w={side_g} l={side_g}    ; 0.186 c less the parasitics at TOP, so that code 16 sits at the nominal cutoff

* trim units, bottom-plate switched
XCU0 TB U0 cap_cmim w={side_u} l={side_u}    ; 0.0225 c, one lsb, 15 lsb above code 16 give over 30 % of span
XCU1 TB U1 cap_cmim w={side_u*sqrt(2)} l={side_u*sqrt(2)}    ; 2 lsb
XCU2 TB U2 cap_cmim w={side_u*2} l={side_u*2}    ; 4 lsb
XCU3 TB U3 cap_cmim w={side_u*sqrt(8)} l={side_u*sqrt(8)}    ; 8 lsb
XCU4 TB U4 cap_cmim w={side_u*4} l={side_u*4}    ; 16 lsb
XMS0 U0 T0 VSSA VSSA sg13_hv_nmos w={wsw} l=0.45u ng={max(1, floor(wsw/10u))}    ; ron c 0.045 ns at ss_hot (190 ohm for a 10 um switch), under 0.05 ns
XMS1 U1 T1 VSSA VSSA sg13_hv_nmos w={2*wsw} l=0.45u ng={max(1, floor(2*wsw/10u))}    ; scaled with its unit
XMS2 U2 T2 VSSA VSSA sg13_hv_nmos w={4*wsw} l=0.45u ng={max(1, floor(4*wsw/10u))}    ; scaled with its unit
XMS3 U3 T3 VSSA VSSA sg13_hv_nmos w={8*wsw} l=0.45u ng={max(1, floor(8*wsw/10u))}    ; scaled with its unit
XMS4 U4 T4 VSSA VSSA sg13_hv_nmos w={16*wsw} l=0.45u ng={max(1, floor(16*wsw/10u))}    ; scaled with its unit

* range copies, three more banks behind a top-plate switch, 5 % larger for the switch and plate parasitics that only the 20 MHz range sees
* the switch gate is filtered to about 100 kHz so that VDDA ripple on RANGEH does not reach TOP
XRF RANGEH RG VSSA rhigh w=0.5u l=73u b=0    ; about 200k
XCF RG VSSA cap_cmim w=73u l=73u    ; 8 pF
XMT TOP RG CT VSSA sg13_hv_nmos w={0.48e-3*c/10p} l=0.45u ng={max(1, floor(0.48e-3*c/10p/10u))}    ; ron times 3.15c about 0.19 ns at ss_hot with its source near 0.85 V, on only in the 5 MHz range
XMIN RB RANGEH VSSA VSSA sg13_hv_nmos w=1u l=0.45u    ; static inverter
XMIP RB RANGEH VDDA VDDA sg13_hv_pmos w=2u l=0.45u    ; static inverter
XMPD CT RB VSSA VSSA sg13_hv_nmos w=2u l=0.45u    ; holds the copies' top plate in the 20 MHz range

XCRV CT VINT cap_cmim w={side_v*sqrt(3.15)} l={side_v*sqrt(3.15)}    ; 1.39 c
XCRG CT VSSA cap_cmim w={side_g*sqrt(3.15)} l={side_g*sqrt(3.15)}    ; 3.15 x the fixed part to VSSA
XCR0 CT R0 cap_cmim w={side_u*sqrt(3.15)} l={side_u*sqrt(3.15)}    ; 3.15 lsb
XCR1 CT R1 cap_cmim w={side_u*sqrt(6.3)} l={side_u*sqrt(6.3)}    ; 6.3 lsb
XCR2 CT R2 cap_cmim w={side_u*sqrt(12.6)} l={side_u*sqrt(12.6)}    ; 12.6 lsb
XCR3 CT R3 cap_cmim w={side_u*sqrt(25.2)} l={side_u*sqrt(25.2)}    ; 25.2 lsb
XCR4 CT R4 cap_cmim w={side_u*sqrt(50.4)} l={side_u*sqrt(50.4)}    ; 50.4 lsb
XMR0 R0 T0 VSSA VSSA sg13_hv_nmos w={0.75*wsw} l=0.45u ng={max(1, floor(0.75*wsw/10u))}    ; 3.15x the cap at 0.75x the width, 0.19 ns at ss_hot, on only in the 5 MHz range
XMR1 R1 T1 VSSA VSSA sg13_hv_nmos w={1.5*wsw} l=0.45u ng={max(1, floor(1.5*wsw/10u))}    ; scaled with its unit
XMR2 R2 T2 VSSA VSSA sg13_hv_nmos w={3*wsw} l=0.45u ng={max(1, floor(3*wsw/10u))}    ; scaled with its unit
XMR3 R3 T3 VSSA VSSA sg13_hv_nmos w={6*wsw} l=0.45u ng={max(1, floor(6*wsw/10u))}    ; scaled with its unit
XMR4 R4 T4 VSSA VSSA sg13_hv_nmos w={12*wsw} l=0.45u ng={max(1, floor(12*wsw/10u))}    ; scaled with its unit

* wire loads
XW1 U0 VSSA cparasitic c=2f
XW2 U1 VSSA cparasitic c=3f
XW3 U2 VSSA cparasitic c=4f
XW4 U3 VSSA cparasitic c=6f
XW5 U4 VSSA cparasitic c=8f
XW6 CT VSSA cparasitic c=20f
XW7 RG VSSA cparasitic c=5f
XW8 RB VSSA cparasitic c=2f
XW9 R0 VSSA cparasitic c=3f
XW10 R1 VSSA cparasitic c=4f
XW11 R2 VSSA cparasitic c=6f
XW12 R3 VSSA cparasitic c=8f
XW13 R4 VSSA cparasitic c=12f
XW14 TZ VSSA cparasitic c=5f
XW15 GZ VSSA cparasitic c=3f
.ends capbank
