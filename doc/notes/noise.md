# Dynamic range

## Method

The noise bench writes the whole output spectrum of a .noise run with every device's parts (for a PSP device its drain, gate, flicker, bulk and resistance noise, the flicker part twice) and integrates each part from 1 kHz to 1 MHz and from 1 MHz to three times the cutoff. The powers of the parts add up to the total output noise within 0.1 % in every run so far, and the bench refuses the split beyond 1 %. ngspice's own integrated figure for a device (its total) does not add up in this kit: the output copy of integ3 alone was listed at 9 mV against a total of 1.66 mV, so those totals are used only to check that no switch or resistor gives a negative or undefined contribution. Flicker is the devices' flicker part, and white is every other part.

Block currents come from an operating point of the whole filter at tt, code 16: the sum of the drain currents of the devices whose source or drain is on VDDA, or on VINT inside the integrators. The integrators' share is counted in the integrators, and the rail line holds the rail's own current. The lines add up to the VDDA current.

## First circuit

The table is the first circuit (commit a8aabea), schematic, from `signoff sim signoff/hoyladder.toml noise --corner ss_hot` with the bench's own trim code, and the currents from the operating point at tt. Noise is in uV rms at OUT, 20 MHz range, 1 kHz to 60 MHz.

| block | current at tt (uA) | flicker below 1 MHz | white below 1 MHz | flicker above 1 MHz | white above 1 MHz | all |
|---|---|---|---|---|---|---|
| integ1 core | 216 with its copies | 312 | 100 | 195 | 434 | 578 |
| integ2 core | 248 with its copies | 336 | 108 | 283 | 795 | 915 |
| integ3 core | 253 with its copies | 330 | 106 | 213 | 604 | 728 |
| copies, all seven | in the integrators | 378 | 120 | 267 | 741 | 882 |
| vtoi | 133 | 304 | 128 | 193 | 556 | 675 |
| itov amplifier | 179 | 103 | 32 | 79 | 329 | 355 |
| itov Rf | | 0 | 16 | 0 | 116 | 117 |
| rail | 91 | 44 | 20 | 70 | 186 | 204 |
| bias | 85 | 19 | 25 | 13 | 106 | 111 |
| total | 1206 (3.98 mW) | 796 below 1 MHz | | | | 1769 |

The dynamic range was 46.0 dB in the 20 MHz range and 49.4 dB in the 5 MHz range at ss_hot (1195 uV). Flicker was 922 uV of the 1769 uV, and the integrator cores carried 56 % of it. In the 5 MHz range the rail (298 uV) and the bias cell (242 uV) weigh more than in the 20 MHz range, probably because the half of each bank that returns to VINT carries VINT's noise into node B, where the longer integration of the 5 MHz range weighs it more.
