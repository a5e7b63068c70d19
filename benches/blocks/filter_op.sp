operating point of the whole filter over both ranges, the trim codes and the input common mode
.param code=16 vcm=1.4 rng=0
vsup vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
ven en 0 {dvdd}
vrange range 0 {dvdd*rng}
vtrim4 trim4 0 {dvdd*floor(code/16)}
vtrim3 trim3 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {dvdd*(code-2*floor(code/2))}
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 1k
rinn inn_src inn 1k
XDUT vdda 0 dvdd inp inn out en range trim4 trim3 trim2 trim1 trim0 hoyladder
XCL out 0 cap_cmim w=25.8u l=25.8u

.control
* gmin and source stepping stay on, and a zero optran time removes the transient fallback, so that an
* operating point that can't be solved stops the run instead of passing as the end of a transient
optran 1 1 1 0 0 0
set cases = 0
foreach range 0 1
  foreach code 0 8 16 24 31
    foreach common 1.2 1.6
      alterparam rng = $range
      alterparam code = $code
      alterparam vcm = $common
      reset
      setplot new
      set work = $curplot
      op
      set result = $curplot
      let rail = v(xdut.vint)
      let reference = v(xdut.vn)
      let output = v(out)
      let source_margin = v(vdda) - v(xdut.xrail.g) - @n.xdut.xrail.xmps1.nsg13_hv_pmos[vdss]
      let follower_margin = v(xdut.xrail.df) - v(xdut.vint) - @n.xdut.xrail.xmf.nsg13_hv_nmos[vdss]
      let supply_ma = -1e3 * i(vsup)
      setplot $work
      foreach name rail reference output source_margin follower_margin supply_ma
        let got_$name = {$result}.$name
      end
      destroy $result
      foreach name rail reference output source_margin follower_margin supply_ma
        if length(got_$name) > 0
        else
          echo "range $range code $code common mode $common: $name could not be read"
          quit 1
        end
      end
      echo "range $range code $code common mode $common VINT $&got_rail VN $&got_reference OUT $&got_output XMPS margin $&got_source_margin XMF margin $&got_follower_margin VDDA current $&got_supply_ma mA"
      let cases = $cases + 1
      set cases = "$&cases"
    end
  end
end
echo "operating points converged: $cases"
.endc
.end
