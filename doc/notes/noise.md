# Dynamic range

The dynamic range rows are not met. The noise bench gave 46.2 to 49.3 dB in the 20 MHz range and 48.8 to 52.9 dB in the 5 MHz range over the four corners, against 54 dB (schematic, before the bias cell was resized for matching; the current figures are in the README's table).

The output noise spectrum at tt in the 20 MHz range (a .noise run of the whole filter at code 16) has a flicker part that falls from 450 nV/rtHz at 400 kHz to a floor of about 220 nV/rtHz at 10 MHz, with a peak of 280 nV/rtHz at the band edge. Integrated from 1 kHz, 0.66 mV of the 1.41 mV total has accumulated by 1 MHz. Referred to the summing node through Rf, the white floor is about 20 pA/rtHz. Of this, the ladder's integrators give about 13 pA/rtHz (the plan's estimate of 12 times 4kT gamma Gm), vtoi about 10 pA/rtHz from its current sources, and the output copy and itov about 4 pA/rtHz each. The plan's budget counted the integrators alone.

Removing the flicker part entirely would gain about 1 dB in the 20 MHz range and 2.5 dB in the 5 MHz range, so larger core devices alone do not close the gap. The remaining 5 to 7 dB needs either more full-scale current for the same noise (more power, against 3.9 mW of the 5 mW allowed), integrator devices at lower gm/ID (less noise current for the same signal current, against the headroom at ss_cold), or a quieter input stage. No attempt on this row has been recorded yet.

ngspice's per-device integrated noise figures (the pts_per_summary listing) do not add up to its total for these OSDI devices, so the split above comes from the spectrum and hand estimates, not from that listing. The noise bench uses the listing only to check that no bank switch or poly resistor has a negative or undefined contribution.
