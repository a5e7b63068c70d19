# V-to-I stage

The output copies first carried 1.8 times the core current instead of 2. The copy was one 12 um finger and the core one 6 um finger, and the kit's model changes with finger width, so equal drawn ratios did not give equal current ratios. Every matched group now uses one finger width and sets its ratio with ng.

THD at full scale was -57 dBc. The sinking copy had its drain on node A while the core drain sat below a cascode whose gate-source voltage moved with the signal, so the copy ratio changed along the swing. Every core device and copy is now cascoded from the same gate voltage, with the drains held near 0.43 V by a triode-biased stack. THD is -60 to -64 dBc over the corners in benches/blocks/vtoi_thd.sp.

The follower loop (input PMOS, node Y, core NMOS) rang with 22 % overshoot on a 0.4 V input step at the cold corners, and Gv peaked 4.6 dB at a few hundred MHz. A 14 fF cap_cmim on each Y node and a follower current raised from 5 uA to 7.8 uA bring the overshoot to 4 to 10 % (benches/blocks/vtoi_step.sp) and the peak to 2.5 dB. The phase of Gv at 20 MHz stays within 4.6 degrees at every corner.

These figures come from schematic runs of benches/blocks/vtoi_thd.sp and vtoi_step.sp at the four corners.
