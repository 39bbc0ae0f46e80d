# Bias start-up held on for 13 us after a 1 us supply ramp

With a supply switched on in 1 us, the bias reached 176 % of its final current within 1.5 us and stayed there until 23 us, so it settled within 5 % only 14.2 us after the ramp ended (tt). The 100 us and 1 ms ramps never showed it, because the detector tracks a slow supply.

A fast ramp pulls the detector node to VDD before the core conducts, and the injector then lifts its own source node (probe) to about 1 V through the 118 kOhm sense resistor. The detector's pull-down had its source on that node, so body effect and the lost gate drive held it off until the injector current decayed. The pull-down now returns to VSS, and probe carries the injector's current alone, which is what the start-up share check reads. The fast-ramp delay is 0.46, 0.78 and 0.62 us at tt, ss_cold and ff_hot (`signoff sim signoff/arlem.toml startup --corner CORNER`, schematic).
