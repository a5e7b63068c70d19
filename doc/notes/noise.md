# Dynamic range

## Method

The noise bench writes the whole output spectrum of a .noise run with every device's parts (for a PSP device its drain, gate, flicker, bulk and resistance noise, the flicker part twice) and integrates each part from 1 kHz to 1 MHz and from 1 MHz to three times the cutoff. The powers of the parts add up to the total output noise within 0.1 % in every run so far, and the bench refuses the split beyond 1 %. ngspice lists each device's total (the name that ends in its model, such as .nsg13_hv_nmos) and then its parts under suffixes (_flicker, twice, _idid, _igig and more), so a sum over every line counts each device twice or more. With the parts left out, the device totals of the output spectrum do add up: their powers give the output density within 0.6 % at 10 kHz, 1 MHz and 10 MHz in both ranges (`signoff sim signoff/hoyladder.toml noise --corner tt` of 2026-12-24, schematic with the extracted integ2). The integrated listing that the bench prints with the second noise plot is another matter, because its device lines do not add up even with the parts left out (integ3's output copy PMOS alone is listed at 7.2 mV against 0.46 mV in all in the same run). The bench therefore integrates the parts' spectra itself, and reads the integrated listing only to check that no switch or resistor gives a negative or undefined contribution. Flicker is the devices' flicker part, and white is every other part.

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

## Revised operating point

The table set the order of the work. The integrator cores and copies carried about 1.7 mV of the 1.77 mV, so the ladder was rescaled first, then vtoi and itov, and current was taken from itov's class-A output stage. Full scale doubled to 90 uA peak at the summing node with Rf at 5.6 kOhm. Every device whose gate sits on node B is a long b unit at gm/ID 8, the B diode and feedback pairs are one or two units against copies of six to eighteen, integ2 and integ3 work at about twice the input scale, and the node-A devices stay short (doc/notes/integ.md). vtoi has one tail into the midpoint of a split degeneration and 1x copies, and itov has a class-AB output (doc/notes/vtoi.md, doc/notes/itov.md).

The same split of the revised filter, from the whole `signoff run signoff/hoyladder.toml` of 2026-12-23 (schematic with the extracted integ2, ss_hot, trimmed), in uV rms at OUT, 20 MHz range. integ2 is one line because its extracted netlist has no device hierarchy.

| block | current at tt (uA) | flicker below 1 MHz | white below 1 MHz | flicker above 1 MHz | white above 1 MHz | all |
|---|---|---|---|---|---|---|
| vtoi | 241 | 118 | 48 | 71 | 206 | 253 |
| integ1, core, copies and bank | 160 | 91 | 34 | 56 | 165 | 199 |
| integ2, core, copies and bank | 225 | 61 | 30 | 47 | 173 | 191 |
| integ3, core, copies and bank | 253 | 72 | 33 | 47 | 229 | 247 |
| itov amplifier | 137 | 26 | 22 | 17 | 162 | 167 |
| itov feedback network | | 0 | 11 | 0 | 87 | 88 |
| rail | 91 | 52 | 26 | 17 | 52 | 79 |
| bias | 86 | 18 | 33 | 4 | 34 | 51 |
| total | 1195 (3.94 mW) | 207 below 1 MHz | | | | 496 |

The integrator lines add their core, copies and bank in power. The 5 MHz range gives 306 uV to 15 MHz, of which 206 uV lies below 1 MHz.

## Attempts on dr_20m and dr_5m

| attempt | change | dr_20m ss_hot / tt | dr_5m ss_hot / tt | power at tt | run |
|---|---|---|---|---|---|
| first circuit | none | 46.0 / 47.4 dB | 49.4 / 51.0 dB | 3.98 mW | `signoff sim signoff/hoyladder.toml noise --corner ss_hot` and `--corner tt`, commit a8aabea, schematic |
| 1 | revised integrators, vtoi and itov, integ2 still a schematic | 57.0 / 58.1 dB | 61.2 / 62.2 dB | 3.94 mW | `signoff sim signoff/hoyladder.toml noise` at ss_hot and tt, and `power --corner tt`, commit 2b6fe1f, schematic |
| 2 | integ2 drawn and extracted, cpar of integ2 1.04 pF | 57.1 / 58.1 dB | 61.3 / 62.2 dB | 3.94 mW | whole `signoff run signoff/hoyladder.toml`, commit 3c1205a, schematic with the extracted integ2 |

The first attempt met both rows, with 3.0 and 7.2 dB over the 54 dB of the specification at ss_hot and 2.0 dB over the 55 dB aimed at. Over the four corners of the second run dr_20m is 57.1 to 59.4 dB and dr_5m 61.3 to 63.1 dB. The full-scale tones that void the figure when they do not come out stay within 0.31 dB of the small-signal gain at 1 MHz and at 0.93 of the ripple edge in both ranges.
