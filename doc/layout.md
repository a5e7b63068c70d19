# integ2 layout

integ2 is drawn whole by layout/integ2.py, which places the kit's PCells (library SG13_dev, made one at a time with the
klayout module) and draws the wiring with gdstk. `make gds` writes build/gds/integ2.gds. No GDS is committed. Every size
is a named constant at the top of the script. The bank's sides follow from BANK_C and BANK_CPAR by the same formulas as
cells/capbank.spice, and the switch finger counts follow its floor(w/10u) rule.

![integ2](integ2_layout.png)

## Floorplan

The cell is 225.2 um wide and 391.6 um tall (88,197 um2). From the bottom up it holds:

| Band | Contents |
|---|---|
| Devices | core with both output copies in a substrate ring, the top-plate switch XMT, the pull-down XMPD, the static inverter, the rhigh filter resistor laid along the bottom |
| B2 strap | TopMetal1 from the core's B2 riser over XMT's drain to the bank's channel, and up to XCV and the piece of XCG |
| Bank switches | XMS0 to XMS4 on one substrate tie under the bank array, their gate buses T0 to T4 below, their drain tracks U0 to U4 above |
| Bank | XCV (to VINT), the remaining piece of XCG (to VSSA), and the unit array |
| Range plates | XCRV as two equal plates, and the filter capacitor XCF |
| Range switches | XMR0 to XMR4 under the range array, the remaining piece of XCRG beside them |
| Range array | the RANGE copies' unit array |

The left margin carries the VSSA spine (Metal3), the gate lines T0 to T4 (Metal3) and the VINT spine (Metal4). The right
corridor carries RG and a second VSSA line on Metal3 and CT on TopMetal1, from the range plates down to XMT and XMPD.
Metal2 runs across rows, Metal3 up and down, Metal5 holds the bottom plates and TopMetal1 the top plates.

## Core and copies

Every core and copy device is built from two-finger units of the core's finger (nmos 1.75 um, pmos 6 um, L 0.45 um), so
each device of 8 fingers is four units. The units sit in four rows, mirrored in pairs about a shared tie:

| Row | Gate | Devices | Order |
|---|---|---|---|
| nmos, below the substrate tie | A | XM1, XM3 | ABBA ABBA |
| nmos, above the substrate tie | B2 | XM7, Xto1, Xto3, XM5 | ABCD DCBA ABCD DCBA |
| pmos, below the well tie | B2 | XM8, Xto1, Xto3, XM6 | ABCD DCBA ABCD DCBA |
| pmos, above the well tie | A | XM2, XM4 | ABBA ABBA |

Each row ends in a dummy unit at both sides, with gate, drains and sources on the row's rail. XM5 and XM6 keep their
narrower fingers (1.63 and 5.58 um) in the same positions. Sources run to the tie between the rows, drains to Metal2
tracks on the far side of the gate strap (0.8 um pitch), and the tracks meet the Metal3 risers of A2 and B2 at the left
and of B1 and A3 at the right. A substrate ring of ptap1 surrounds the core.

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
TopMetal1 along each row and in the middle channel, which is 4.4 um wide so that the strap leaving the array keeps 1.64 um
from the dummies' plates. Each bottom plate drops on a Metal3 track of its own column to its switch's drain track
directly below the array. The range array repeats the pattern with units of 3.15 times the area (19.45 um sides).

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

signoff/integ2.toml runs the kit's DRC deck, LVS and capacitance extraction by Magic, and the bench benches/integ2.sp on
the extracted netlist at the four locked corners. The bench drives A2 from a current source, loads B1 and A3 with the
core's A pair from VINT, takes VINT from the project's bias and rail cells, and holds RANGEH low at code 16. It prints
fu_err_pct, the error of the unity-gain frequency from the current into A2 to the current into A3 against the 18.37 MHz
that the node-scaled ladder asks.

| Result | Figure | Run |
|---|---|---|
| DRC | no violation | `signoff run signoff/integ2.toml -j 2` |
| LVS | 42 devices and 13 ports match | the same configuration with the schematics' cparasitic lines taken out |
| Wiring at B2 | 220.8 fF (81.1 to VSSA, 28.6 to VINT, 28.3 to A2, 19.9 to CT) | pex of the first run |
| fu_err_pct, extracted | +0.05 (tt), -15.59 (ss_hot), +21.64 (ff_cold), +15.83 (ss_cold) % | `signoff sim signoff/integ2.toml integ2 --corner C` |
| fu_err_pct, schematic | +1.40 (tt), -14.74 (ss_hot), +23.94 (ff_cold), +18.79 (ss_cold) % | the same with `--schematic` |

The schematic carries 20 fF of estimated wire load at B2, so the drawn block adds about 200 fF there.

LVS compares device kinds, sizes after parallel merging, and connectivity. It does not see the finger split of a device,
the unit order, or whether a bottom plate is shared, so the common-centroid order and the dummies are held by the script
alone. DRC is the kit's main and maximal decks, including latch-up distances and metal slits. Density and antenna rules
are not run on the cell.

The schematic's estimated wire loads (`XWn ... cparasitic`) are ideal capacitors, and signoff's LVS refuses a schematic
that holds any, in integ2 itself (XW1 at B2) and in the integ and capbank cells under it. Until those cells leave their
wire loads out of integ2's hierarchy, LVS fails on that alone.

## Not drawn

Wire resistance is not extracted, since only capacitance is wanted. Fill and density are left to the chip level. The cell
has no pin shapes or LEF, only labels on metal.

## Kit rules met while drawing

- TopMetal1 space or notch (TM1.b) counts same-net gaps, so the channel between the two middle columns is filled with
  TopMetal1 between the plates rather than left as a strap beside them.
- The cmim PCell's TopMetal1 inset follows its via grid (from -0.04 um at 73 um to 0.55 um at 26.3 um), so plate edges are
  read from the PCell and not assumed.
- ThickGateOx pieces closer than 0.86 um (TGO.e) must merge, so the small devices share one ThickGateOx rectangle.
- pSD of the guard ring's pieces must keep 0.31 um (pSD.b), so the ring's corners are joined on Metal1 across a 0.4 um gap.
