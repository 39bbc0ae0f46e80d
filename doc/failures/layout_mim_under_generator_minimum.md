# MIM capacitor under the generator's minimum

The DAC's inverted units use a 1.4 x 1.4 um cap_mim_m3_1. Magic's device generator has a 2 um minimum for w and l and silently draws a 2 x 2 um capacitor instead, which Magic then extracts as w=2 l=2, so LVS would fail on the size (and the unit would hold about 9.5 fF in place of 5 fF). The kit's rules allow capm down to 1 um (capm.1).

The layout script now draws a capacitor under 2 um itself, in the generator's pattern: the capm square, a metal3 plate 0.2 um larger with the bottom-plate contact strip on its right, four via3 cuts and a metal4 top plate inset by 0.195 um. Magic extracts it as w=1.4 l=1.4, and both DRC decks pass.
