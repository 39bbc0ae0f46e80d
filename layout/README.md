# Drawn first integrator

`make layout` draws arlem_frontend (the OTA, the input resistors R1, the integrating capacitors C1 and the four-slot DAC) into build/layout/arlem_frontend.gds, and `make layout-png` renders doc/layout.png from it. The script reads the three netlists in cells/, so device sizes always follow the schematic, and it fails when a device of the netlist is left unplaced or placed twice. Ideal elements in the netlist are listed and not drawn.

Every device comes from the kit's own Magic generators (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po_0p69 and cap_mim_m3_1), generated once per size in a batch Magic run and read back by position. Transistors are single-finger with the gate contact below the channel and no guard ring of their own. A run of resistor segments of one length is one generated cell with nx strips.

Resistors are drawn as straight strips only, and every strip is its own instance in the netlist. R1, RL, RS and R3 are split there into series segments whose length is shortened by 1.131 um each for the extra head and end that every segment adds, so the drawn resistance equals the single resistor's.

## Floorplan

The cell is a stack of rows, listed bottom to top in layout/floorplan.py and below.

| Rows | Contents |
|---|---|
| 2 | lower pair of DAC units (2 and 3), a row of dummies below it and a dummy at each end |
| 2 | switches of units 2 and 3, nmos then pmos in shared columns |
| 1 | inverted units of units 2 and 3 |
| 2 | gate drivers of all four units, nmos then pmos |
| 1 | packet resistors RS of all four units |
| 1 | inverted units of units 0 and 1 |
| 2 | switches of units 0 and 1, pmos then nmos |
| 2 | upper pair of DAC units (0 and 1), a row of dummies above it |
| 1 | OTA degeneration (R3) and zero (RC) resistors between the Miller (CC) and sense (CS) capacitors |
| 3 | OTA transistors inside a p-tap guard ring: input pair, other pmos, nmos |
| 1 | R1, OTA load (RL) and common-mode sense (RS) resistors |
| 2 | C1, 2 x 4 |

The four largest DAC capacitors are taken as the Cu units, and the four others as their inverted units. A capacitor under the generator's 2 um minimum (the kit allows 1 um) is drawn by the script in the generator's own pattern.

The DAC is drawn about one vertical line, the middle lane of the C1 array. The right-hand unit of each pair, with its switches, inverted unit, drivers and packet resistors, is the mirror image of the left-hand one, and the upper half repeats the lower half upside down. Each unit's switches sit in the columns under (or over) its own Cu, the plates A and B nearest the middle and the inverted unit's plates D and E outside them, and each inverted unit sits over its own D and E columns.

Matched devices are placed as follows.

| Devices | Arrangement |
|---|---|
| OTA input pair, four 20/2 units a side | one row, ABBAABBA, a dummy at each end |
| OTA loads MN3, two 6.4/4 units a side | one row, ABBA, a dummy at each end |
| R1, eight segments a side | alternating strips, a dummy strip at each end |
| RL and RS, 16 and 32 segments a side | alternating strips, a dummy strip at each end |
| C1, four 27.2 um units a side | 2 x 4 checkerboard |
| Cu, four units | 2 x 2 about the middle, each pair facing its switches, dummies on the outer sides |

Dummies have every terminal on their rail (VDD for pmos, VSS otherwise), so LVS drops them.

## Wiring

Every row has a channel below and above it. A transistor brings its drain and source up (gate down), a resistor strip brings one end up and the other down, and a capacitor brings its top plate up and its bottom plate down. A flipped row is mirrored top to bottom. In the DAC's capacitor rows both plates leave on the side of the switches, so that A, B, D and E each reach their switches through one channel, one short spine and the channel that the nmos and pmos switches share.

Stubs are metal1 (metal4 from capacitors, with a via stack to metal2), tracks in a channel are horizontal metal2, and a net that leaves its channel rises on a vertical metal3 spine placed near its pins. Nets reached from both sides of a channel share a track where their spans lie apart. Spines pass over transistor and resistor rows, keep 1.6 um from capacitors, and cross the capacitor arrays through 6.4 um lanes left between their columns. A spine of one DAC unit is placed as the mirror image of its partner's. The virtual grounds take the middle lane, 1.2 um each side of the middle, with no other spine beside them. Ports are labelled on their spine, or on their track where they stay in one channel.

A MIM capacitor's top plate is contacted by one row of via3 cuts along its edge under a metal4 strip, and carries no metal4 sheet. Magic counts metal4 over metal3 as wiring capacitance even where the capm lies between them, so a sheet would add about 0.088 fF/um2 between the plates that does not exist.

Every transistor row has a tap strip below it (N-tap in the pmos rows' well, P-tap elsewhere), and a pmos taller than 10 um gets a vertical N-tap beside it to stay within the 15 um latch-up distance.
