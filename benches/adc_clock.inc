* sampling clocks from the bench's clock source, and the reset level
* the reset is on until a period before the first track, so that the capacitor sits at the reset level at the
* operating point (the operating point failed with it floating between two open switches); its edges are 1 ns, as
* ngspice once stopped at a 200 ps reset edge in the 5 MHz range (timestep too small)
vtrack track_src 0 pulse(0 {vdd} {clockstart} {edge} {edge} {track*period-edge} {period})
rtrack track_src track 50
vreset reset_src 0 pulse({vdd} 0 {clockstart+period*(resetstart+resetwidth-1)} {resetedge} {resetedge} {(1-resetwidth)*period-resetedge} {period})
rreset reset_src reset 50
vrst rst_src 0 dc {vrst}
rrst rst_src rst 20
