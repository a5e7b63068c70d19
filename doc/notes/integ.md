# Integrator core and copies

The first ladder at tt had a passband gain of -2.3 dB where 0 dB was expected, and its band edge drooped. The drain conductances of the devices on node B (the A-to-B inverter, the B diode pair and the incoming copies) add to the B diode's conductance, so the cancellation gain T sat about 8 % below one and every integrator was lossy. The B diode pair is now 7 % narrower than the feedback pair, which brings T near one (the stab bench prints it). Widths of 5 %, 7 %, 8 % and 3 % under the feedback pair were run over the 8 mismatch samples of the ac bench at tt, and 7 % gave the least worst-case ripple over both ranges (1.47 dB at 20 MHz and 1.52 dB at 5 MHz, schematic, with the bias cell of that time). The mismatch draws change whenever a netlist changes, and with the final bias cell the same samples give 1.56 dB and 1.43 dB (README), so the ripple under mismatch is at the limit either way and needs larger core devices, and the output copy to itov is 9 fingers instead of 8, which makes up the remaining gain.

The copies were first drawn with one finger per few microns of width, so a copy of ratio 1.15 had wider fingers than the core. In this kit the drain current follows finger width as well as total width, and the ratios came out wrong. Every core device is now 8 fingers of 1.75 um (NMOS) or 6 um (PMOS), and a copy sets its ratio by its number of fingers. The same change made the core's gm follow the bias cell's constant-gm reference over temperature, because both now use narrow fingers: Gm moved -11 % at -40 C with 7 um fingers and -2.2 % with 1.75 um fingers (benches/blocks/ladder_ac.sp and a one-off operating-point sweep of the whole filter at tt that is not kept as a bench, schematic).
