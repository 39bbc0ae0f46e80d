# Residue over 1 % at ss_cold

Once the injection bench took its bias from arlem_bias, the OTA at ss_cold was slower, and Cu ended its dump 1.13 % of Vref away from the virtual grounds at zero input (the bench's residue_pct compares the plate voltage with the virtual ground at that instant). The inverted unit that corrects the gain error adds its 2 % of capacitance to the dump's time constant and raised the bench's figure to 1.32 %.

The residue falls by about 7 % for each 1 % off the time constant, so Rs went from 27 to 25 kOhm (res_high_po, L 57 to 52 um). The packet time constant is now 13 ns at tt and 17.5 ns at ss_cold, the gate's 3.1 kOhm at ss_cold stays under Rs/5 (5.4 kOhm), and residue_pct is 0.86 % at ss_cold. The virtual-ground excursion grew by 3 % to 4 %, and the injection nonlinearity did not grow (0.013 %, 0.016 % and 0.059 % at tt, ss_cold and ff_hot).
