# I-to-V stage

The amplifier was first a two-stage Miller design with a class-A output of 150 uA. With 1 pF on OUT its loop had 41 degrees of phase margin at 76 MHz, and the closed loop reached only 129 MHz with 3.4 dB of peaking. The output pole sat near 155 MHz, and the feedback network adds its own lag because Rf and the summing-node capacitance form a pole near 100 MHz. More output current was not available within 200 uA.

The compensation capacitor now returns to the source of the cascode in the first stage's NMOS mirror instead of to the output stage's gate. This moves the output pole well above the loop's crossover at the same current. The input pair was made smaller to keep the summing-node capacitance low, and Cc = 150 fF with Cf = 26 fF gives 56 to 63 degrees with 1 pF and 69 to 76 degrees with wire only, with a closed-loop bandwidth of 153 to 217 MHz and at most 0.43 dB of peaking over the corners in benches/stab.sp.

These figures come from schematic runs of benches/stab.sp and benches/blocks/itov_ac.sp at the four corners.
