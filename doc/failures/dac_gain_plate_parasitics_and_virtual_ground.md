# DAC delivered 2 % more than 8 Cu Vref in the loop

The modulator's corrected mean was 0.980 of the ideal at tt, 0.976 at ss_cold and 0.983 at ff_hot, so the plain mean error passed 2 % FS at the top of the input range (2.40 % FS at +0.55 V, tt). The DAC's packet currents, integrated in the loop from the voltage across each Rs, showed 2.04 % more charge per net bit than 8 Cu Vref at tt, while the input charge was within 0.1 % of Vin Ts / R1.

Into ideal virtual grounds the DAC gave only 0.69 % more: the junctions, overlaps and channels of the gates on the plates, less the residue. The other 1.35 % appeared only in the loop, because every unit leaves its dump holding the virtual-ground voltage of that instant, which carries the integrator's error under the input current and the overshoot of the packet. The MIM bottom plate, not modelled until then, adds 0.34 % more once it is estimated.

Every term adds charge of the unit's own sign, so each unit now has an inverted unit, a small MIM charged the other way round and dumped with it. At 1.45 um, with the bottom-plate estimate in place, the gain error was +0.10 % at tt, -0.48 % at ss_cold and +0.26 % at ff_hot on the schematic. On the extracted core it was -1.03 % at ss_cold, so the inverted unit is now 1.65 um, which gives +0.28 %, -0.41 % and +0.41 % extracted.

A first term bench integrated the charge over windows that started at the strobe. Cap 3's dump spans the strobe, so half of it fell into the next window, and the charge seemed to depend on the previous bit by 1.9 %. The windows now start an eighth of a period after the strobe, as the modulator deck's do.
