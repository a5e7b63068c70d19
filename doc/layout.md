# integ2 layout

integ2 is drawn whole by layout/integ2.py, which places the kit's PCells (library SG13_dev, made one at a time with the
klayout module) and draws the wiring with gdstk. `make gds` writes build/gds/integ2.gds, and `make signoff` builds it
first. No GDS is committed. Every size is a named constant at the top of the script. The bank's sides follow from
BANK_C, BANK_CPAR, BANK_TAU and the two fixed shares by the formulas of cells/capbank_core.spice, and the switch finger
counts follow its floor(w/10u) rule.

![integ2](integ2_layout.png)

The picture is written by layout/picture.py from build/gds/integ2.gds (`make layout-plot`), in the kit's layer colours.

## Floorplan

The cell is 261.3 um wide and 448.9 um tall (117,308 um2, as `make gds` prints it). From the bottom up it contains:

| Band | Contents |
|---|---|
| Devices | core with both output copies in a substrate ring (88 by 33 um), the top-plate switch XMT in two halves with a substrate tie between them, the pull-down XMPD, the static inverter, the rhigh filter resistor laid along the bottom |
| B2 and TB straps | TopMetal1 from the core's B2 riser over XMT's drain to the series rppd XRZ, and from XRZ's far head (TB) to the bank's channel, XCV and the piece of XCG |
| Bank switches | XMS0 to XMS4 on one substrate tie under the bank array, their gate buses T0 to T4 below, their drain tracks U0 to U4 above |
| Bank | XCV (to VINT), the remaining piece of XCG (to VSSA), and the unit array |
| Range plates | XCRV as two equal plates, and the filter capacitor XCF |
| Range switches | XMR0 to XMR4 under the range array, the remaining piece of XCRG beside them |
| Range array | the RANGE copies' unit array |

The left margin carries the VSSA spine (Metal3), the gate lines T0 to T4 (Metal3) and the VINT spine (Metal4). The right
corridor carries RG and a second VSSA line on Metal3 and CT on TopMetal1, from the range plates down to XMT and XMPD.
It is placed right of the bank array, which is the widest band below the range plates. Metal2 runs across rows, Metal3
up and down, Metal5 holds the bottom plates and TopMetal1 the top plates.

## Core and copies

Every core and copy device is built from single-finger units of its own unit finger, as in cells/integ.spice:

| Unit | NMOS (W/L) | PMOS (W/L) | Devices |
|---|---|---|---|
| a | 1.2/0.6 um | 4.6/0.45 um | XM1 to XM4, 6 fingers each |
| b | 1.75/1.2 um | 4.2/0.8 um | XM7, XM8 (2 fingers), Xto1 (10), Xto3 (18) |
| b, stretched | 1.75/1.355 um | 4.2/0.905 um | XM5, XM6 (2 fingers) |

The stretched lengths are 1.13 times the b unit's, put on the 5 nm grid. They differ from the schematic's 1.356 and
0.904 um by under 0.12 %, which LVS accepts.

Single fingers are used because every device in a row has an odd number of two-finger units, which cannot share a
centroid in one row. The units sit in four rows, mirrored in pairs about a shared tie:

| Row | Gate | Order from the middle outwards, each side |
|---|---|---|
| NMOS, below the substrate tie | A | XM1 XM3 XM1 XM3 XM1 XM3 |
| NMOS, above the substrate tie | B2 | XM5 XM7, then Xto3 and Xto1 spread evenly (3 1 3 3 1 3 3 1 3 1 3 3 1 3) |
| PMOS, below the well tie | B2 | XM6 XM8, then Xto3 and Xto1 as in the NMOS row |
| PMOS, above the well tie | A | XM2 XM4 XM2 XM4 XM2 XM4 |

Every row is its own mirror image, so each device has its centroid in the middle of the row, and the units of the
right half are drawn mirrored as well. Each row ends in a dummy unit at both sides, with gate, drain and source on the
row's rail. Sources run to the tie between the rows, drains to Metal2 tracks on the far side of the gate strap (0.8 um
pitch), and the tracks meet the Metal3 risers of A2 and B2 at the left and of B1 and A3 at the right. A substrate ring
of ptap1 surrounds the core.

## Bank

The five trim units of a bank are 31 unit capacitors in four rows of eight, placed about one centroid:

```
4 3 4 2 4 3 4 3
3 4 1 4 0 4 2 4
4 2 4 g 4 1 4 3
3 4 3 4 2 4 3 4
```

Each digit is the unit's bit, and g is a unit of the fixed part to VSSA (XCG or XCRG), whose remainder is drawn as one
plate beside the array. A ring of 28 dummy units surrounds each array. A dummy's top plate is tied to its own bottom plate
through a tab on its outer side, and the dummies' Metal5 is joined all round and tied to VSSA. The top plates join on
TopMetal1 along each row and in the middle channel. The channel is widened until the strap leaving the array keeps
1.64 um from the dummies' plates, whose TopMetal1 inset depends on the unit's side (4.6 um for both arrays here). Each
bottom plate drops on a Metal3 track of its own column to its switch's drain track directly below the array.

| Array | Unit side | Unit |
|---|---|---|
| Bank | 12.98 um | 0.0225 C |
| Range copies | 23.04 um | 3.15 times the bank's unit |

The series zero XRZ (rppd, 33.13 um wide and 2 um long, bar 0) lies across between the B2 strap and the TB strap, with
a row of Via1 along each head and a Metal2 to TopMetal1 stack onto its strap. XCV (0.44 C to VINT, 57.39 um side) and
XCG sit on TB with the trim units, and XMT's drain stays on B2 ahead of the resistor, as in the schematic.

## Ports

| Port | Metal | Place |
|---|---|---|
| A2, B2 | Metal3 | risers on the core's left side |
| B1, A3 | Metal3 | risers on the core's right side |
| VSSA | Metal1 | the core's substrate tie |
| VINT | Metal1 | the core's well tie |
| VDDA | Metal1 | the inverter's well tie |
| RANGEH | Metal3 | above the inverter |
| T0 to T4 | Metal3 | lines in the left margin |

## Verification

signoff/integ2.toml runs the kit's DRC deck, LVS and capacitance extraction by Magic, and the testbench
benches/integ2.sp on the extracted netlist at the four locked corners. The testbench drives A2 through a 12-finger copy
of integ1's copy into A2, loads B2 with a 10-finger copy as integ3's copy into B2, loads B1 with a b unit diode pair and
A3 with integ3's A pair, takes VINT from the project's bias and rail cells, and holds RANGEH low at code 16. A servo with
a pole near 0.16 uHz holds the quiescent current into A3 at zero, because integ2 alone integrates any offset at B2. The
testbench prints fu_err_pct against the 16.53 MHz that the node-scaled ladder asks, the DC current gain from A2 to A3
(gain_dc_integ2, at 1 Hz, signed so that a positive gain is a lossy integrator) and loss_integ2_pct = 90 /
gain_dc_integ2. Without the servo, the first run at tt (extracted) put B2 at 1.19 V and B1 at 0.46 V, since the load
copy's offset current was integrated at B2.

| Result | Figure | Run |
|---|---|---|
| DRC | no violation, 25 s | `signoff run signoff/integ2.toml -j 2`, cpar 1.04 pF |
| LVS | match, 4 s | the same |
| Area | 117,308 um2 | the same |
| Wiring at B2 | 201.5 fF (55.6 to VSSA, 40.1 to A2, 27.9 to CT, 27.2 to VINT, 19.9 to RG, 18.5 to A3) | the extracted netlist of the same run |
| Wiring at TB | 136.5 fF (74.5 to VSSA, 23.7 to U4, 10.5 to U3) | the same |
| fu_err_pct, extracted | -1.04 (tt), -17.12 (ss_hot), +19.34 (ff_cold), +18.51 (ss_cold) % | the same |
| fu_err_pct, schematic | +3.10 (tt), -13.87 (ss_hot), +24.69 (ff_cold), +23.99 (ss_cold) % | `signoff sim signoff/integ2.toml integ2 --corner C --schematic`, cpar 1.04 pF |
| loss_integ2_pct, extracted | -0.0008 (tt), 0.0192 (ss_hot), 0.0231 (ff_cold), -0.0949 (ss_cold) % | `signoff run signoff/integ2.toml -j 2`, cpar 1.04 pF |
| loss_integ2_pct, schematic | 0.0014 (tt), 0.0216 (ss_hot), 0.0249 (ff_cold), -0.0935 (ss_cold) % | `signoff sim ... --schematic`, cpar 1.04 pF |

The testbench takes 42 s for the four corners. The schematic of integ2 carries no estimated wire load, and the extracted
wiring at B2 and TB is about 0.34 pF, or 3 % of C. integ2's cpar was first 0.7 pF, and the extracted cell's fu then came
out 4 % under the schematic's, with the trimmed 20 MHz code one lower. cpar is now 1.04 pF (0.7 pF of devices plus the
extracted wiring), so the drawn fixed part to VSSA is smaller by that wiring. Before that change, the whole filter at tt
(`signoff sim signoff/hoyladder.toml ac --corner tt --samples 0 -j 1`, and the same with `--schematic`) gave:

| Figure | Extracted integ2 | Schematic integ2 |
|---|---|---|
| 20 MHz code, ripple, attenuation | 14, 1.135 dB, 35.42 dB | 15, 1.049 dB, 35.80 dB |
| 5 MHz code, ripple, attenuation | 15, 1.029 dB, 36.74 dB | 15, 1.021 dB, 36.50 dB |

LVS compares device kinds, sizes after parallel merging, and connectivity. It does not see the finger split of a device,
the unit order, or whether a bottom plate is shared, so the common-centroid order and the dummies are held by the script
alone. DRC is the kit's main and maximal decks, including metal slits. Density and antenna rules are not run on the
cell. The decks' latch-up rule LU.b flags an N+Activ outside NWell only where no part of it lies within 20 um of a
substrate tie, so the script alone keeps each part within 20 um (Kit rules met while drawing).

At the testbench's operating point, the cancellation formula of benches/blocks/ladder_t.sp (T from the devices' gm and gds)
gives a loss of 0.065 % at tt, 0.092 % at ss_hot, 0.079 % at ff_cold and -0.034 % at ss_cold (schematic). That is 0.05
to 0.07 points above the loss that the DC gain gives at every corner, so the two figures must not be mixed.

The fault tests/faults/integ2_copy_drain.patch swaps B1 and A3 in the track list of the NMOS row under B2, and LVS
reports the NMOS halves of Xto1 and Xto3 with each other's widths (`signoff run signoff/integ2.toml -j 2`).

## Wire loads

A drawn block gives up its estimated wire loads, and signoff's LVS refuses the cparasitic elements as ideal. integ2
therefore uses capbank_core, which contains every device of the bank and brings its inner nets (U0 to U4, CT, RG, RB and
R0 to R4) out as ports. capbank is capbank_core with the thirteen wire loads, and stays in integ1 and integ3. The core's
estimated load on A moved from cells/integ.spice to A1 in integ1 and A3 in integ3, and integ2 lost its own load at B2.

## Not drawn

Wire resistance is not extracted, since only capacitance is wanted. Fill and density are left to the chip level. The cell
has no pin shapes or LEF, only labels on metal. Every other block stays a schematic. The bias cell in particular cannot be
drawn with these PCells alone, because its XMNB keeps its bulk on its source and needs an isolated p-well.

## Kit rules met while drawing

- Each part of N+Activ outside NWell must lie within 20 um of a substrate tie (LU.b). XMT's 53 fingers span 44 um, so
  it is drawn in two halves of 26 and 27 fingers, with a ptap1 between them as well as one at each end, each tied to
  the VSSA line along the bottom. Each half ends in a CT source strip at the tie between them.
- TopMetal1 space or notch (TM1.b) counts same-net gaps, so the channel between the two middle columns is filled with
  TopMetal1 between the plates rather than left as a strap beside them.
- The cmim PCell's TopMetal1 inset follows its via grid (from -0.04 um at 73 um to 0.55 um at 26.3 um), so plate edges are
  read from the PCell and not assumed. In the first redraw the channel kept 4.4 um, and the units of 12.98 and 23.04 um
  (inset 0.19 and 0.18 um) left the strap 1.57 and 1.56 um from the dummies (TM1.b in both arrays, `signoff run
  signoff/integ2.toml --only drc`). The channel now follows the inset.
- ThickGateOx pieces closer than 0.86 um (TGO.e) must merge, so the small devices share one ThickGateOx rectangle.
- pSD of the guard ring's pieces must keep 0.31 um (pSD.b), so the ring's corners are joined on Metal1 across a 0.4 um gap.
- Via1 on a gate or strip whose middle falls between grid points came out 0.185 or 0.195 um wide (V1.a). Middles are
  put on the 5 nm grid before the cut is drawn.
- Two cut arrays that overlap with different phases break the cut rules (V3, V4, TV1). The rppd's stack onto B2 was
  first placed over XMT's own stack, and it now starts right of it.
- In the first redraw the bank array, now wider than the range plates, reached under the right corridor, and CT on
  TopMetal1 was shorted to VSSA through the dummies' top plates. `signoff extract signoff/integ2.toml integ2` found
  it, and the corridor is now placed right of the bank.
- When cpar rose from 0.7 to 1.04 pF for the drawn wiring at B2 and TB (below), xcg shrank and its TopMetal1 inset with
  it, and the bank's left dummy tabs came within 1.64 um of xcg's plate (TM1.b at (90.96, 103.69), `signoff run
  signoff/integ2.toml`). The bank now starts at least TM1.b plus 0.1 um past xcg's plate.
