# DAC gain error

The loop balances the input charge of a period, Vin Ts / R1, against the DAC charge of a net bit. The ideal bitstream mean takes that charge as exactly 8 Cu Vref, with R1 and Cu from replicas of the cell's own devices in the modulator deck. Any charge that the DAC delivers beyond 8 Cu Vref therefore scales the whole transfer and shows as a gain error. The modulator bench prints it as

    gain_error_pct = 100 (mean_corrected / mean_ideal - 1)

which is negative when the DAC delivers more than 8 Cu Vref. The corrected mean is used because the plain mean of 256 periods also carries the change of the first integrator's state over the window. Near zero input the ratio is meaningless, so the figure is left out when the ideal mean is below 0.05.

Before the changes below, gain_error_pct was -1.99 % at tt (each net bit delivered 2.04 % more than 8 Cu Vref in the loop), and the mean error grew with the input to more than 2 % FS at the top of the specified input range.

## Terms

Each term was measured on its own by a short simulation of the DAC or of the frontend, and the whole was measured in the loop. The table gives each term as a share of 8 Cu Vref, positive when the DAC delivers more charge. A positive total gives a negative gain_error_pct. The runs are listed at the end.

| term | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| junctions of the gates on the plates | +0.35 | +0.31 | +0.36 | A, junction areas zero against nominal |
| charge gates turning off (Cu above Vref when the dump starts) | +0.16 | +0.10 | +0.16 | A, Cu voltage 1 ns before the dump |
| overlaps and channels of the dump gates (the rest of A) | +0.32 | +0.38 | +0.33 | A |
| residue on Cu at the end of the dump | -0.13 | -0.86 | -0.02 | A, Cu voltage at the end of the dump |
| DAC into ideal virtual grounds, before the changes | +0.69 | -0.07 | +0.83 | A |
| MIM bottom plate, 3.4 fF estimate | +0.35 | +0.33 | +0.40 | B |
| Rs from 27 to 25 kOhm, less residue | +0.06 | +0.27 | +0.01 | B |
| inverted unit, 1.45 um by 1.45 um | -2.49 | -2.70 | -2.22 | B |
| DAC into ideal virtual grounds, as built | -1.40 | -2.21 | -0.98 | B |
| virtual-ground voltage left on Cu at the end of each dump | +1.32 | +2.72 | +0.72 | C against B |
| DAC charge in the loop, as built | -0.09 | +0.51 | -0.26 | C |
| input charge against Vin Ts / R1 | +0.07 | +0.09 | +0.09 | C |
| gain_error_pct expected, (1 + input) / (1 + DAC) - 1 | +0.16 | -0.42 | +0.35 | |
| gain_error_pct measured | +0.10 | -0.48 | +0.26 | D |

The expected and measured gain errors differ by 0.06 % to 0.09 %, which is within the accuracy of reading the packet currents through an Rs replica (the resistors' end capacitances and the edges of the window).

Every fF on a plate adds charge of the unit's own sign, because both plates move 0.4 V toward the virtual ground in each dump, so no arrangement of the plates cancels it. The error is Cp / (4 Cu) for a total Cp over both plates. The junction term scales with the junction areas (doubling them adds 0.39 % at tt), and the metal3 bottom plate sits on plate B of each unit alone, so its 3.4 fF gives 0.34 %.

The largest term appears only in the loop. Each unit leaves its dump holding the differential virtual-ground voltage of that instant. Between packets the integrator carries the input current, which needs a virtual-ground error of about Vin / (2 pi fu R1 C1), so every unit takes back 8 Cu times that error each period, an extra 8 Cu / (2 pi fu C1 Ts) of the input charge (0.89 % at tt, where the ota_loop bench gives fu = 15.2 MHz). The rest of the term follows the packet's own excursion, which overshoots before the dump ends and is largest at ss_cold, where the OTA is slowest.

The charge lost through R1 during each packet (0.92 % of a period's charge at tt, 1.28 % at ss_cold and 0.91 % at ff_hot, from one period of dumps at zero input, run E) is not a gain term in the loop. Between packets the integrator's error has the opposite sign, and over the window the input charge is within 0.1 % of Vin Ts / R1. For the same reason the full-scale step of the injection bench, one period from rest at zero input, is not the loop's gain. As built it is 1.98 % (tt), 2.14 % (ss_cold) and 1.60 % (ff_hot) below 8 Cu Vref, because it contains the leak and none of the integrator error.

## Inverted unit

The plates' parasitics and the virtual-ground term all add charge of the unit's own sign, so they are taken back by charge of the opposite sign. Every unit has an inverted unit beside it: a 1.45 um by 1.45 um MIM capacitor (5.3 fF at tt) whose plates are charged the other way round (D to VREFN, E to VREFP) and dumped with the unit through minimum transmission gates driven by the unit's own gate signals. It delivers -Cn Vref per dump plus the charge of its own plates, which move from their references toward the virtual ground and so also subtract. In all it takes 2.49 % at tt.

A small MIM has a larger share of perimeter capacitance than Cu, so its ratio to Cu follows the cap corner (2.70 % at ss_cold with cap high, 2.22 % at ff_hot with cap low). The terms that it cancels move the same way over the corners, mainly through the residue and the virtual-ground term at ss_cold. Its mismatch (2 % of 5.3 fF) moves the gain by about 0.05 %.

With the injection bench biased by arlem_bias, the residue at ss_cold was already 1.13 % at zero input, and the inverted unit's capacitance, 2 % more time constant, raised the bench's figure to 1.32 %. Rs therefore went from 27 to 25 kOhm. The dump gates are unchanged.

| duty | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| Rs (kOhm) | 25.0 | 27.2 | 22.4 | F |
| dump gate Ron at 0.7 V (kOhm), below Rs / 5 | 1.08 | 3.06 | 0.77 | F |
| inverted unit's gate Ron (kOhm) | 4.5 | 18.4 | 2.9 | F |
| packet time constant 2 (Rs + Ron) (Cu + Cn) (ns) | 13.2 | 17.5 | 10.3 | F |
| residue_pct, injection bench | 0.13 | 0.86 | 0.06 | G |
| nonlinearity_pct, four slots (at most 0.1) | 0.013 | 0.016 | 0.059 | G |
| vg_peak_mv, four slots | 97.7 | 106.8 | 95.0 | G |
| supply_uw (at most 180 at tt) | 96.5 | 47.6 | 159.7 | D |

## Results

Schematic with the 1.45 um inverted unit, junction areas and estimated wire loads, including the bottom-plate estimate. Each row was made by `signoff sim signoff/arlem.toml modulator --corner CORNER --samples 0 --out build/work/gain/final2_CORNER` (run D).

| corner | gain_error_pct | mean_error_pct | mean_corrected_error_pct |
|---|---|---|---|
| tt | +0.10 | 0.19 | 0.04 |
| ss_cold | -0.48 | 0.24 | 0.15 |
| ff_hot | +0.26 | 0.67 | 0.13 |

## DC sweep

`make dc-sweep` runs the modulator at tt at five DC inputs, three at a time with `make -j3`, and prints each run's figures and the line fitted through the corrected means. The table was made by `make -j3 dc-sweep DC_SWEEP_DIR=build/work/gain/dc_sweep` (run folders build/work/gain/dc_sweep/VIN/spec/modulator/tt_vin_dc_VIN).

| vin_dc (V) | mean | mean_ideal | mean_error_pct | mean_corrected_error_pct | gain_error_pct |
|---|---|---|---|---|---|
| -0.6 | -0.58594 | -0.58871 | 0.28 | 0.053 | +0.091 |
| -0.3 | -0.28906 | -0.29436 | 0.53 | 0.022 | +0.076 |
| 0 | 0 | 0 | 0.000 | 0.000 | |
| +0.3 | 0.28906 | 0.29436 | 0.53 | 0.022 | +0.075 |
| +0.6 | 0.58594 | 0.58871 | 0.28 | 0.053 | +0.089 |

The fitted gain error is +0.087 % and the offset 0.0002 % FS. What is left of the plain mean error is the window term, the first integrator's change over 256 periods, at most 0.53 % FS. The schematic is symmetric, so both signs of input give the same figures, and mismatch samples will add an offset.

## Drawn core

The bottom-plate estimates (3.4 fF on each B, 0.3 fF on each E) were removed once the core was drawn, and the modulator now simulates the extracted frontend. The drawn plates carry 10.8 to 11.0 fF on A, 14.6 to 14.7 fF on B (4.4 fF of it bottom plate) and 8.5 to 9.1 fF on D and E, alike within 0.7 fF over the four units. With the 1.45 um inverted unit of the schematic, the extracted gain error was -0.35 % at tt, -1.03 % at ss_cold and -0.18 % at ff_hot (`signoff sim signoff/arlem.toml modulator --corner CORNER --samples 0`, run on a copy of the project with the layout of that time). The inverted unit was therefore enlarged to 1.65 um (6.7 fF at tt, about 1.4 fF more, which is 0.56 % of Cu), and the layout redrawn from the netlist.

Extracted frontend with the 1.65 um inverted unit and the OTA's 25 kOhm Miller zero resistor, other blocks from their schematics, from the clean-clone run of `.ci/run` (run folders build/signoff/arlem/spec/modulator/CORNER):

| corner | gain_error_pct | mean_error_pct | mean_corrected_error_pct | supply_uw |
|---|---|---|---|---|
| tt | +0.35 | 0.60 | 0.14 | 98.9 |
| ss_cold | -0.08 | 0.24 | 0.03 | 49.3 |
| ff_hot | +0.36 | 0.67 | 0.18 | 162.6 |

The five mismatch samples at tt give gain_error_pct from -0.74 % to +0.99 %. That figure also carries each sample's offset, which at +0.4 V reads as a gain error.

With the 18 kOhm Miller resistor of that time, the enlargement moved the extracted gain error by +0.59 % to +0.63 % at each corner (to +0.28 %, -0.41 % and +0.41 %). The schematic tables above were made with the 1.45 um inverted unit and the bottom-plate estimates, before the core was drawn, and the schematic was not rerun with the 1.65 um unit.

## Runs

The decks of runs A, B, C, E and F are short variants of the injection and modulator decks, kept with their logs in the run folders.

| run | deck | folder |
|---|---|---|
| A | the DAC alone, dumping into 0.7 V sources for three periods with a fixed bit, charge of the last period from the sources' currents, with junction areas nominal, zero and doubled | build/work/gain/terms/run_{nominal,nojunc,dbljunc}_CORNER |
| B | the same for a bit sequence, periods aligned to the dumps: before, with the bottom plate, with Rs at 25 kOhm, as built | build/work/gain/terms/run_{seq,seqbot,botrs52,final2}_CORNER |
| C | the modulator deck with the packet currents (the voltage across every Rs over an Rs replica) and the input sources' currents integrated over the window | build/work/gain/diagf2_CORNER |
| D | the modulator deck | build/work/gain/final2_CORNER |
| E | the frontend in open loop, one period of dumps from x1 = 0 at zero input, both bits, with the voltage across R1 integrated | build/work/gain/terms/run_fefinal2_CORNER |
| F | operating point of a dump gate and of an inverted unit's gate at 0.7 V, and an Rs replica | build/work/gain/terms/run_ron_CORNER |
| G | `signoff sim signoff/arlem.toml injection --corner CORNER --out build/work/gain/injection3_CORNER` | build/work/gain/injection3_CORNER |

## DC sweep

`make -j3 dc-sweep` runs the modulator at tt at five DC inputs. The table below is from the schematic with the first inverted-unit size (1.45 um) and the bottom-plate estimates, before the core was drawn (run folders build/work/gain/dc_sweep/VIN). It has not been repeated on the extracted core, where the inverted unit is 1.65 um and the gain error at +0.4 V is +0.28 % at tt.

| input (V) | mean error (% FS) | corrected (% FS) | gain error (%) |
|---|---|---|---|
| -0.6 | 0.28 | 0.053 | +0.091 |
| -0.3 | 0.53 | 0.022 | +0.076 |
| 0 | 0.000 | 0.000 | |
| +0.3 | 0.53 | 0.022 | +0.075 |
| +0.6 | 0.28 | 0.053 | +0.089 |

What is left of the plain mean error is the window term, the first integrator's change over 256 periods.
