* filter under test with its source, load and control pins
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/integ3.spice
.include cells/itov.spice
.include cells/hoyladder.spice

XDUT vdda 0 dvdd inp inn out en range trim4 trim3 trim2 trim1 trim0 hoyladder
rinp inp_src inp 1k
rinn inn_src inn 1k
XCL out 0 cap_cmim w=25.8u l=25.8u

* static control pins at DVDD level
vrange range 0 {dvdd*rng}
vtrim4 trim4 0 {dvdd*floor(code/16)}
vtrim3 trim3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {dvdd*(code-2*floor(code/2))}
