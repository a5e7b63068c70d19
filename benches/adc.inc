* filter under test with its source and control pins, its output into a sampling adc input
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/integ3.spice
.include cells/itov.spice
.include cells/hoyladder.spice

XDUT vdda 0 dvdd inp inn out en range trim4 trim3 trim2 trim1 trim0 hoyladder
rinp inp_src inp 1k
rinn inn_src inn 1k

* static control pins at DVDD level
vrange range 0 {dvdd*rng}
vtrim4 trim4 0 {dvdd*floor(code/16)}
vtrim3 trim3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {dvdd*(code-2*floor(code/2))}

* current probe, track switch, sampling capacitor and its reset switch
vsense out outs dc 0
XST outs track cs 0 sg13_hv_nmos w=20u l=0.45u ng=4
XCS cs 0 cap_cmim w=25.8u l=25.8u
XSR cs reset rst 0 sg13_hv_nmos w=20u l=0.45u ng=4
XW1 cs 0 cparasitic c=10f

* 1 GOhm keeps the capacitor from floating between two open switches, which once stopped ngspice at a clock edge in
* the 5 MHz range (timestep too small); it moves a held sample by under 10 uV
rleak cs 0 1g
