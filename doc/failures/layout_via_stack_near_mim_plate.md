# Via stacks too close to the MIM plates

The stubs of a MIM capacitor drop from metal4 to a metal2 track through a via3 and via2 stack, with a 0.5 um metal3 landing. With 1 um between the capacitor row and the first track, the landing sat 0.75 um from the next capacitor's bottom plate. Magic reported capm.11 (1.34 um from a top plate to unrelated metal3) and the kit's KLayout deck capm.2b_a (1.2 um from a bottom plate to metal3) on 119 landings.

A channel next to a capacitor row now starts its first track 2 um from the row, and a metal3 spine keeps 1.6 um from the edge of any capacitor that it passes.
