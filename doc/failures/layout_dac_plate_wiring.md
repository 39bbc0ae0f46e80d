# DAC plate wiring at 100 fF

The first drawing took every net that leaves its channel to a metal3 spine in one column at the right edge of the cell. The DAC's plate nets then ran across the whole switch rows and back, and extraction gave 87 to 113 fF on each plate (against a 249 fF unit), 411 fF on each virtual ground and 2,000 fF on VSS.

Spines now run near the pins that they join, over the transistor and resistor rows, and through lanes left between the columns of the capacitor arrays. The DAC's pmos switches are drawn upside down in columns aligned with their nmos partners, so that both put their drains and sources in the one channel between the rows. The plates came down to 43 to 52 fF, of which 12 to 15 fF lies between the two plates of a unit, and each virtual ground to 340 fF.

Note that 263 fF of each virtual ground, and 11.4 fF between the plates of each Cu unit, are not wiring. Magic extracts every cap_mim_m3_1 with a parasitic between its plates of about 0.088 fF/um2 (65 fF on a 27.2 um C1 unit), on top of the device itself.

A second drawing puts each unit's switches in the columns under or over its own Cu, and its inverted unit over its own D and E switches. The gate drivers and the packet resistors of all four units sit between the two pairs of units, which keeps the drivers' outputs and rails out of the channel that the plates share. Both plates of every DAC capacitor leave on the side of its switches, the nets of a pair's two units share tracks where their spans lie apart, and the right-hand unit of each pair is drawn, spines included, as the mirror image of the left-hand one. With the MIM top plates contacted by a strip (see MIM top plate counted again as metal4 over metal3), the plates come to 10.8 to 11.0 fF on A, 14.6 to 14.7 fF on B (4.4 fF of it the bottom plate's own area to substrate) and 8.5 to 9.1 fF on D and E, and each virtual ground to 107 to 113 fF.
