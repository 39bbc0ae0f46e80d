# MIM top plate counted again as metal4 over metal3

Every cap_mim_m3_1 came from the kit's generator with a metal4 sheet over the whole capm and via3 cuts at a 0.4 um pitch under it. Magic's sky130A extraction rules give metal4 over metal3 an area capacitance (`defaultoverlap allm4 metal4 allm3 metal3 84.03`, in aF/um2) and take no account of the capm between them. Each capacitor was therefore extracted with a parasitic between its own plates on top of the device, about 0.088 fF/um2. In the circuit the capm is at the top plate's potential and shields the metal3 bottom plate from the metal4 above it, so that charge does not exist. It raised the DAC's full charge by about 4.6 % and loaded each virtual ground with 263 fF.

The top plate is now contacted by one row of via3 cuts along one edge of the capm, under a metal4 strip that just covers them, and the sheet and the other cuts are removed. Neither Magic's rules nor the kit's KLayout deck ask for metal4 over the capm, and both decks pass.

A capacitor extracted alone with Magic gives the following between its plates (the capacitor itself excluded).

| Capacitor | Metal4 sheet | Metal4 strip |
|---|---|---|
| 11 x 11 um (DAC unit Cu) | 11.37 fF | 1.51 fF |
| 27.2 x 27.2 um (C1 unit) | 65.22 fF | 3.47 fF |

What is left is the strip and the bottom plate's own contact strip, which are real metal4 over metal3.
