# ARLEM

ARLEM is a second-order, single-bit, continuous-time delta-sigma modulator on SKY130 for a microwatt sensor readout chip. It is specified for 72 dB SNDR in a 10 kHz band at a 2.56 MHz sample rate (OSR 128), from a 1.62 V to 1.98 V supply over -40 C to 85 C, untrimmed.

The feedback DAC is a multi-rate switched-capacitor DAC. Each period's charge is dumped in four equal packets, one per slot of a 10.24 MHz slot clock, through four floating unit capacitors, so the first-integrator OTA never takes more than a quarter of the charge at once. Each packet passes through a res_high_po resistor on the virtual-ground side of its switches, which sets the packet time constant (13 ns at tt) and keeps the OTA out of slew. A small inverted unit beside each unit, charged the other way round, takes back the charge that the plates' parasitics and the virtual-ground error add, so the DAC delivers 8 Cu Vref a period within 0.5 % at every corner. The slot sequencer is the only logic. It is SystemVerilog, run in ngspice through d_cosim and Icarus.

```
            R1 250k                              gm-C (Rz C2 zero)     StrongARM + SR latch
  INP ---/\/\/---+---|\                    X1 ---|gm|--+-- X2 ---|>o--------+---> BIT
  INN ---/\/\/---+---| OTA (two-stage)         |      Rz                  |
                 |   |/  + C1 6 pF each        |      C2 2.5 pF           |
                 +--<-- four-slot DAC  <-- CHARGE[3:0] DUMPP[3:0] DUMPN[3:0] <-- slot sequencer
                       (4 x 0.249 pF,                                  (STROBE, d_cosim)
                        Rs 25k per path)      constant-gm bias with start-up feeds the OTA and gm-C
```

## Results

The first integrator with its DAC (arlem_frontend) is drawn, and every figure marked extracted was simulated on its extracted netlist (capacitance only) with the bias, gm-C stage and comparator from their schematics, which carry junction areas and estimated wire loads. Every block bench takes its bias from the IP's own arlem_bias cell. The margin is the worst corner's distance to the limit as a share of the limit. The rows marked model come from the real-number model, fitted at each corner from block runs of the extracted core.

The circuit changed in three places since the last clean-clone CI run: the comparator (equal buffers, a NAND latch and a 0.42/1 tail), the OTA's second stage at twice its current, and the common-mode sense's feed-forward capacitors at 0.2 pF. The OTA loop, noise and comparator rows below come from block runs of the circuit as it stands (`signoff sim signoff/arlem.toml ota_loop noise --corner CORNER --out build/work/final/blocks_CORNER`, and the comparator bench in build/work/comparator/bench_CORNER of a copy of the project at the comparator repair). The rows marked earlier circuit are those of the last clean-clone CI run (run folders build/signoff/arlem and build/signoff/arlem_frontend), before the three changes, and have not been repeated on a clean clone since. The injection and layout rows come from `signoff run signoff/arlem_frontend.toml` in a clean-clone run of `.ci/run` on the circuit as it stands (run folder build/signoff/arlem_frontend), which ended in SIGNOFF OPEN. The same run's modulator configuration had not finished when it was stopped. The model rows come from the model bench on the circuit before the second-stage repair (build/work/model2/model_CORNER and build/work/model/model_ff_hot, copies of the project). doc/datasheet.md was made by `make datasheet` from the last clean-clone CI run and has not been made again.

| row | limit | tt | ss_cold | ff_hot | margin | source |
|---|---|---|---|---|---|---|
| modulator_mean_typical, mean error at +0.4 V over 256 periods | at most 2 % FS | 0.60 | | | 70 % | extracted core, earlier circuit |
| modulator_mean | at most 2 % FS | 0.60 | 0.24 | 0.67 | 66 % | extracted core, earlier circuit |
| modulator_mean_mismatch, five fixed-seed samples | at most 2 % FS | 0.09 to 0.64 | | | 68 % | extracted core, earlier circuit |
| gain error from the corrected mean (no row, target 1 %) | | +0.35 % | -0.08 % | +0.36 % | | extracted core, earlier circuit |
| supply_power | at most 180 uW | 98.9 | (49.3) | (162.6) | 45 % | extracted core, earlier circuit |
| injection_nonlinearity, four slots | at most 0.1 % | 0.012 | 0.0025 | 0.061 | 39 % | extracted core |
| one slot (SINGLE), for comparison | | 0.012 | 0.021 | 0.062 | | extracted core |
| ota_phase_margin | at least 55 deg | 96.0 | 96.0 | 89.1 | 62 % | extracted core |
| ota_cm_phase_margin | at least 45 deg | 74.4 | 71.5 | 71.3 | 58 % | extracted core |
| gmc_cm_phase_margin | at least 45 deg | 117.6 | 116.8 | 117.6 | 160 % | schematic |
| input_noise, 10 Hz to 10 kHz, estimate | at most 30 uV rms | 27.9 | (32.3) | (23.3) | 7 % | extracted core, .noise |
| bias_startup, 100 us and 1 ms ramps | at most 10 us | 0 | 0 | 0 | | schematic |
| bias_startup_fast, 1 us ramp (project row) | at most 10 us | 0.46 | 0.78 | 0.62 | 92 % | schematic |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown | 0, 0 | | | | Icarus |
| DRC, LVS, extraction of arlem_frontend, planted MIM-plate fault | zero errors, match, caught | pass | | | | layout |
| comparator_wrong_decisions, staircase of +-300 to +-1 mV (project row) | 0 strobes | 0 | 0 | 0 | | schematic |
| comparator_delay, 1 mV on the latched output (project row) | at most 30 ns | 2.49 | 4.81 | 1.63 | 84 % | schematic |
| model_sndr, -6 dBFS, noise included, eight seeds | at least 72 dB | 78.8 | 76.5 | 77.9 | 6.3 % | model, before the second-stage repair |
| model_sndr_stretch (gates nothing) | at least 78 dB | 78.8 | 76.5 | 77.9 | missed at ss_cold and ff_hot | model, before the second-stage repair |
| model_agreement, mean at +0.4 V over 256 periods | at most 1.5 % FS | 0 | 0.78 | 0 | 48 % | model and extracted core, earlier circuit |
| sequencer_setup_slack, sequencer_hold_slack | at least 0 ns | 3.207, 0.105 | | | | routed, OpenROAD |
| sequencer_route | 0 violations | 0 | | | | routed, OpenROAD |

The rows of the configurations of kind analog (signoff/arlem_frontend.toml, signoff/arlem_bias.toml and signoff/arlem_gmc.toml) give the same OTA, injection, start-up and gm-C figures, but they stand in signoff/pending, because their benches use arlem_bias, arlem_gmc_core, arlem_gmc_cmfb and arlem_comparator, which are not drawn. The comparator decides a 1 mV input in 1.6 to 4.8 ns over the corners, measured on its latched output (row comparator_delay, budget 30 ns). It decides every level of 1 mV and more of a +-300 mV staircase the right way at every corner (row comparator_wrong_decisions), at reltol 1e-6. At the default tolerance the transient's step error decides strobes within some mV of zero (design failure note on the comparator's wrong sign at small inputs). Five mismatch samples at tt give the mended comparator offsets of 2.5 to 30 mV (build/work/comparator/bench_mismatch_tt), so wrong_decisions is judged at the corners only.

The extracted OTA loop crosses at 21.6 MHz at tt, 11.5 MHz at ss_cold and 27.2 MHz at ff_hot. Full scale from the replicas is 1.019 V, 1.258 V and 0.798 V. The supply row is judged at tt only, the other corners are shown in parentheses, and so is the noise row, whose estimate is printed at every corner for the model. The noise row is an estimate: .noise with the DAC held, every share other than R1 scaled by 1 + Vfs/Vref (2.27 at tt), plus the DAC's kT/C term of 10.3 uV. The OTA's flicker noise (its second stage, loads and input pair) sets most of it. The second stage at twice its width took 1 uV off at tt.

The four-slot DAC shows in the virtual-ground excursion, 87 mV differential at tt against 275 mV for one dump of all four units on the earlier circuit, and 64 mV with the second stage at twice its current. In the earlier circuit it also showed in the linearity where the OTA is slowest: at ss_cold one slot gave 0.128 % of full charge, over the 0.1 % limit, against 0.019 % for four slots. With the second stage at twice its current one slot gives 0.021 % and four slots 0.0025 % there (design failure note on the input path at ss_cold, and the clean-clone run of the frontend). At tt and ff_hot both modes are alike, and the bow that remains comes from the OTA's finite gain over the x1 swing. The injection bench repeats its null point with a smaller step limit, and the two differ by about 0.001 % of full charge, the sweep's numerical floor.

The gain error of the DAC and each of its terms are described in doc/gain_error.md. The start-up delay after a 1 us supply ramp is held by the project's own row bias_startup_fast at the locked 10 us.

### DC sweep

`make -j3 dc-sweep` runs the modulator at tt at five DC inputs. The table below is from the schematic with the first inverted-unit size (1.45 um) and the bottom-plate estimates, before the core was drawn (run folders build/work/gain/dc_sweep/VIN). It has not been repeated on the extracted core, where the inverted unit is 1.65 um and the gain error at +0.4 V is +0.28 % at tt.

| input (V) | mean error (% FS) | corrected (% FS) | gain error (%) |
|---|---|---|---|
| -0.6 | 0.28 | 0.053 | +0.091 |
| -0.3 | 0.53 | 0.022 | +0.076 |
| 0 | 0.000 | 0.000 | |
| +0.3 | 0.53 | 0.022 | +0.075 |
| +0.6 | 0.28 | 0.053 | +0.089 |

What is left of the plain mean error is the window term, the first integrator's change over 256 periods.

### Transistor SNDR

`make sine-typ` runs the whole modulator on transistors at tt with a -6 dBFS sine of the corner's full scale (9 cycles in 8192 periods, 2.8125 kHz) after 256 periods of settling, and reads SNDR from a Hann-windowed FFT with the noise of the whole 10 Hz to 10 kHz band counted, the bins under DC and the tone's lobe filled from their neighbours. hd2_dbc and hd3_dbc beside it are the power in each harmonic's lobe over the tone's, read where the harmonic folds to if it lies above half the rate. The readout gives -70.00 and -80.00 dBc for a sine with those harmonics, and passes harmonics of -60 and -65 dBc at the input of an ideal second-order loop within 0.6 dB on both record lengths. The same measurement reads a sine with white noise of known 80 dB SNDR as 79.5 dB, and the designed loop's own model on the same input and window as 84.5 dB (85.2 dB on a record 16 times longer). A deck that runs past 488 us with both clocks writes CLK_FS as a behavioural source (design failure note on coinciding clock breakpoints).

No transistor sine run of the circuit as it stands has been completed. Runs of 4096 periods after 256 of settling (5 cycles, `make sine-corner SINE_CORNER=tt SINE_PERIODS=4096 SINE_CYCLES=5`, and the same at ss_cold, run folders build/sine/tt-4096 and build/sine/ss_cold-4096) were started three times on the circuit with the repaired comparator. The third start, at trtol 3 in a copy of the project at the same commit, ran for its first 2.1 hours beside runs of 9 cycles in 8192 periods at both corners (`make sine-typ` and its ss_cold twin, stopped then to give a clean-clone CI run their cores), and then beside that CI run and the model benches. After 4 CPU-hours each neither run of 4096 periods had ended, so a record of 4096 periods takes more than 4 CPU-hours on a loaded machine and one of 8192 periods more than twice that. The model's figures on the same records are in the table under Real-number model. Both rows stay in signoff/pending.

The runs below are the last complete ones. The first two are from the schematic of the circuit before the DAC's inverted unit, the drawn core and the 25 kOhm Miller zero resistor (run folders build/work/sine/CORNER/spec/sine/CORNER). The third is a run of the review of the design at ss_cold on the drawn core before the comparator repair and the OTA's second stage at twice its current, on 5 cycles in 4096 periods, given here as read and not repeated.

| | tt | ss_cold | ss_cold, review |
|---|---|---|---|
| SNDR, transistors | 83.8 dB | 71.9 dB | 71.6 dB |
| third harmonic | | -72.4 dBc | -74.5 dBc |
| with the thermal noise estimate added | 79.8 dB (28.9 uV) | 71.5 dB (33.1 uV) | |
| designed loop's model, same input and window | 84.5 dB | 84.5 dB | |
| peaks of x1, x2 and the virtual ground | 0.562 V, 0.717 V, 97 mV | 0.606 V, 0.745 V, 118 mV | 0.58 V, 0.75 V, 0.10 V |
| CPU time | 3.1 h | 3.1 h | 2.5 h |

The third harmonic at ss_cold came from the first integrator. Dump runs of the frontend with x1 and the input held apart carry a cube of the input at ss_cold that predicts -76 dBc at -6 dBFS, and runs with parts of the path made ideal placed it in the OTA's second stage. Each DAC packet asks up to 12 uA of one output at its start, and the second stage's 5.7 uA nmos at ss_cold was cut off for a time that the input current set. The second stage now runs at twice its current, with the Miller zero resistor and the common-mode mirror set to match (design failure note on the input path at ss_cold). The gm-C's compression had been ruled out before (a loop model with the gm-C's measured curve at ss_cold reads 85.4 dB).

### Real-number model

model/arlem_model.sv is a real-number model of the loop in SystemVerilog, run in Verilator (model/README.md gives its equations and fit). At each corner the bench `model` runs the first integrator with its DAC, the gm-C stage, the comparator, the gm-C loop bench and the noise bench on the extracted core, fits the model's parameters from them, and runs 65536 periods at -6 dBFS of that corner's full scale with eight noise seeds. The figures below come from `signoff sim signoff/arlem.toml model --corner CORNER --out build/work/model/model_CORNER`, after the fit took the input's square and cube. The comparator's fitted threshold moves the bitstream, so the figures moved by up to 0.43 dB when that fit changed, about the spread between seeds.

| model, -6 dBFS, 10 Hz to 10 kHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR with the input noise, mean noise power of eight seeds | 79.5 dB | 75.1 dB | 77.9 dB |
| spread between seeds (one sigma), lowest seed | 0.74 dB, 78.1 dB | 0.47 dB, 74.5 dB | 0.70 dB, 76.8 dB |
| SNDR without noise, one record | 83.7 dB | 76.0 dB | 80.8 dB |
| the input's cube against kin, and the third harmonic it alone gives | -3.3e-4 per V^2, -93.4 dBc | 1.6e-3 per V^2, -76.3 dBc | -1.3e-3 per V^2, -85.8 dBc |
| dump fit's residual with the square and cube, and without | 27.1 uV, 28.0 uV | 12.1 uV, 29.4 uV | 95.9 uV, 101.3 uV |
| input noise from the noise bench | 28.9 uV | 33.2 uV | 24.3 uV |
| full scale, charge over kin Ts | 1.010 V | 1.229 V | 0.794 V |
| OTA loop bandwidth (beta gbw / 2 pi), slew current | 11.0 MHz, 14.6 uA | 6.9 MHz, 19.5 uA | 14.1 MHz, 11.2 uA |
| gm-C zero time (rz / w2) | 618 ns | 750 ns | 520 ns |

The first integrator's dump runs hold the input apart from x1, and at ss_cold they carry a cube of the input, which the loop passes unshaped to the output (design failure note on the model without the input's cube). The bench model_sine runs the fitted model on the conditions of the transistor sine deck: half of full scale, the tone's cycles in a record of periods after 256 periods of settling, no noise, one record, read with the same Hann window and harmonic readout as the transistor run. Its figures below are of the circuit as it stands, from `signoff sim signoff/arlem.toml model_sine --corner CORNER --out build/work/lead/model_sine_CORNER-8192`, with `-D sine_periods=4096 -D sine_cycles=5` and the folder ending in 4096 for the shorter record, in a copy of the project at the same commit. SNDR, HD2 and HD3 are of the record at the transistor deck's phase; the 16 phases give the power mean and range beside them; the last column is the record at the deck's phase with the input's square and cube and the cross terms left out.

| model on the sine deck's conditions, no noise | SNDR | HD2 | HD3 | 16 phases: mean (range) | SNDR, input linear |
|---|---|---|---|---|---|
| tt, 9 cycles in 8192 periods | 83.9 dB | -95.2 dBc | -87.0 dBc | 83.3 dB (81.4 to 84.4) | 80.8 dB |
| tt, 5 cycles in 4096 periods | 84.8 dB | -89.2 dBc | -84.3 dBc | 82.8 dB (79.7 to 87.4) | 83.0 dB |
| ss_cold, 9 cycles in 8192 periods | 81.1 dB | -91.9 dBc | -84.3 dBc | 81.6 dB (77.5 to 84.1) | 84.9 dB |
| ss_cold, 5 cycles in 4096 periods | 77.9 dB | -91.1 dBc | -77.9 dBc | 80.3 dB (77.3 to 84.5) | 83.9 dB |

The transistor run of `make sine-typ` at tt (9 cycles in 8192 periods) read 83.8 dB without noise and 79.8 dB with the input noise, on the circuit before the inverted unit, the drawn core and the 25 kOhm Miller zero resistor. At ss_cold a transistor run of 5 cycles in 4096 periods read 71.6 dB without noise with a third harmonic of -74.5 dBc, so the model now carries most of that harmonic but not all of the SNDR: with the harmonic taken out, the transistor run holds about -74.7 dBc of other noise and distortion in band, the model less than -85 dBc. The ideal second-order loop's own lobes read -83 to -100 dBc at -6 dBFS on these records, so a harmonic below about -85 dBc is the loop's floor rather than distortion. On 5 cycles in 4096 periods no free bin lies below the tone, the bins under it are filled from the two above, and the SNDR of the ideal loop reads 0.8 dB low against a fitted sine.

The fit then took the odd third-order terms that cross the input with x1 and with the bit (charge_square, charge_x1, kin_x1x1 and kin2_x1), from eight more dump runs at x1 held at +-0.3 V. On the same circuit the dump fit's residual falls to 6.5 uV at ss_cold and 17.8 uV at tt. model_sine on 5 cycles in 4096 periods reads 74.9 dB with HD3 -74.7 dBc at ss_cold and 79.5 dB with HD3 -82.3 dBc at tt, and the model bench 76.5 dB at ss_cold and 78.8 dB at tt with the input noise (77.1 and 81.1 dB without), from `signoff sim signoff/arlem.toml model_sine --corner CORNER -D sine_periods=4096 -D sine_cycles=5 --out build/work/model2/sine_CORNER_4096` and `signoff sim signoff/arlem.toml model --corner CORNER --out build/work/model2/model_CORNER` in a copy of the project. At ss_cold the model and the review's transistor run are 3.3 dB apart on that record with matching third harmonics. All of these are of the circuit before the OTA's second stage went to twice its current, and the model has not been run at ff_hot with the cross terms. Those dump runs read x1 45 ns after the input's step, while the OTA still lagged it, so the input terms held part of the bench's step response.

The dump runs now read x1 from 185 ns after the input's step, where it has settled to within 0.02 mV of its ramp, to 700 ns (design failure note on the model fit read behind the input step). On the circuit as it stands the model bench then reads 78.9 dB at ss_cold and 78.3 dB at ff_hot with the input noise (81.1 and 81.2 dB without), from `signoff sim signoff/arlem.toml model --corner CORNER --out build/work/lead/model_CORNER`. At ss_cold the input's cube against kin is -4.1e-4 per V^2, whose third harmonic alone is -88.0 dBc, and the cross terms now take only 0.1 to 0.6 uV out of the dump fit's 11.5 uV residual.

One record of 4096 periods reads several dB apart from the next with nothing changed but the tone's phase, because the loop's own pattern falls differently into the band's 16 bins. model_sine therefore runs each record at 16 phases as well and prints the power mean and the range. At ss_cold (`signoff sim signoff/arlem.toml model_sine --corner ss_cold -D sine_periods=4096 -D sine_cycles=5 --out build/work/lead/model_sine_ss_cold-4096`, its records read again at 16 phases in build/work/lead/kin3probe) the record at the transistor deck's phase reads 77.9 dB with HD3 -77.9 dBc, while the 16 phases give a power mean of 80.3 dB (77.3 to 84.5 dB) and of HD3 -80.3 dBc. With the input linear the mean is 82.8 dB and HD3 -83.3 dBc, which is the loop's own floor in that bin. A transistor record is one draw from such a spread, so it is compared with the model's mean and range.

The stretch row of 78 dB is met at every corner in the clean-clone CI run on the circuit as it stands (79.9, 78.9 and 78.3 dB at tt, ss_cold and ff_hot, build/signoff/arlem/spec/values.csv), at ff_hot by less than the spread between seeds. It gates nothing. At ff_hot the full scale is 0.794 V, so the input noise of 24.3 uV alone limits SNDR to 81.2 dB.

The bench model_agreement runs the same fit, then the transistor modulator at +0.4 V from reset, and starts the model from the transistor run's x1, y and bit at the first strobe. Over the same 256 periods the means differ by 0, 0.78 and 0 % FS at tt, ss_cold and ff_hot (one bit in 256 is 0.78 %), against the 1.5 % of its row. These come from the block and transistor runs of `signoff sim signoff/arlem.toml model_agreement --corner CORNER`, fitted again with the gm-C deck as it stands after the change in the design failure note on the model stuck after reset. Before it, the model stuck at +1 from ff_hot's reset state.

The planted fault gmc_zero_resistor_short shortens both zero resistors of the gm-C to a tenth (l=25 for l=250, a dropped digit). The fit reads the zero time as 65 ns instead of 618 ns at tt, and the model's SNDR falls to 44.6 dB over eight seeds (`signoff sim signoff/arlem.toml model --corner tt` on a patched copy). signoff runs it on model_sndr at every corner, where the CI run read 43.1 to 47.1 dB.

`make model-curve` records the model's SNDR with the input noise against input level at tt, ss_cold and ff_hot, four seeds a level, and its spectrum at tt, in doc/records (run folders build/model/curve-CORNER/spec/model_curve/CORNER, fitted on the circuit as it stands). At tt the SNDR rises dB for dB with the level from 4.1 dB at -80 dBFS, reads 80.5 dB at -6 dBFS, peaks at 82.1 dB at -3 dBFS, and falls to 70.1 dB at -1 dBFS and 46.7 dB at 0 dBFS, where the loop overloads. ss_cold reads 79.2 dB at -6 dBFS, peaks at 81.5 dB at -3 dBFS and reads 69.3 dB at -1 dBFS; ff_hot peaks at 78.4 dB at -6 dBFS and reads 76.8 dB at -3 dBFS and 69.4 dB at -1 dBFS.

### Crossings and mismatch

doc/crossings.md holds the runs at the crossings of the specification's ranges and the fixed-seed mismatch runs of the OTA loop and the injection sweep.

## Use

Run the modulator at typical. It takes about 10 minutes on one core and ends in a one-line summary of the mean, its ideal and the error:

    make sim-typ

Run the tests, then every sign-off configuration in signoff/ (the modulator's beside the others, which run one after another), then print the pending list and make the datasheet from that run into build/datasheet.md:

    make check

| target | what it runs |
|---|---|
| make corners | the modulator at tt, ss_cold and ff_hot, one summary line each |
| make injection | each period's charge against input, four slots and one, at tt |
| make layout | draws arlem_frontend into build/layout (layout/README.md), `make layout-png` renders doc/layout.png |
| make dc-sweep | the modulator at tt at five DC inputs over +-0.6 V (use -j3), outside CI |
| make sine-typ, make sine-corner | the whole modulator at tt (or SINE_CORNER) with a -6 dBFS sine, 8192 periods after settling (or SINE_PERIODS with SINE_CYCLES), outside CI |
| make crossings, make block-mismatch | the block benches at the crossings of the ranges, and five mismatch samples of the OTA loop and the injection sweep, outside CI |
| make blocks | the comparator's bench and a short d_cosim check of the sequencer |
| make model | the real-number model's bench at tt: block runs, fit, and the SNDR at -6 dBFS |
| make model-curve | the model's SNDR against input level at tt, ss_cold and ff_hot and its spectrum at tt, into doc/records, outside CI |
| make datasheet | doc/datasheet.md from the last sign-off run, the committed records in doc/records and the plots in doc/plots |
| make plots | the datasheet's PNG plots from the records (needs matplotlib, outside CI) |
| make -j3 records | the datasheet's records on the extracted core: charge against input, injection nonlinearity against the OTA's bias current at tt and ss_cold, and the OTA loop, outside CI |
| make loop, make gmid | the loop coefficients and the gm/ID tables that the sizes come from |

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen and KLayout with the sky130A PDK, Python 3 with NumPy, gdstk and pytest, and `signoff`, the sign-off command that judges the benches against the locked rows. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## CPU time

Measured on this machine, one thread per ngspice run. The last clean-clone `.ci/run` that finished, with an empty HOME, took 36 minutes on 8 cores (178 CPU-minutes in the first such run), with both configurations of that time side by side, which is over the 30 minutes aimed at. Most of it is the eleven transistor modulator runs (three corners and five mismatch samples for the modulator rows, three more inside model_agreement) on the extracted core. The model benches and the model fault take about 55 CPU-minutes of it.

A clean-clone `.ci/run` of the circuit as it stands, with the modulator at trtol 3 and the fit's read after the input step, ended in SIGNOFF PASS for signoff/arlem.toml in 78.5 minutes and 386 CPU-minutes on 8 cores, with two record sweeps of `make records-bias` running beside it for its first part; the spec check took 3530 s and the model fault 1100 s of it. That is still far over the 30 minutes aimed at. A second clean-clone `.ci/run` with an empty HOME, of the same circuit with the model curves remade, ended in the same verdicts with the same figures in build/signoff/arlem/spec/values.csv (model_sndr 79.9, 78.9 and 78.3 dB), in 114 minutes and 459 CPU-minutes on 8 cores, with two transistor sine runs beside it throughout; the spec check took 5234 s and the model fault 1511 s. A run started before it beside four sine runs had its injection bench stopped at the 45-minute time-out and was abandoned. Before the first of these, no clean-clone run of the circuit as it stands had finished. Three were stopped on a machine shared with other simulations, where the injection bench ran past its 20 minutes and the model bench past its 15. Those time-outs are now 45 and 40 minutes, the modulator's 80 and model_agreement's 100, because a modulator run of the circuit as it stands had reached only 43 of its 109.5 us after 19 minutes beside the other CI runs. Two modulator runs at tt side by side on an otherwise quiet machine reached 18.3 us of simulated time with the OTA's second stage at twice its current and 17.7 us without it in the same 190 s (run folders build/speed of two copies of the project, stopped there), so the second-stage repair costs no simulation time. The first periods include the reset and run slower than a whole run's average, so these runs give no CPU time for a whole run. The dump fit of the model bench gained eight runs of 16 to 20 CPU-seconds each, and the comparator bench runs at reltol 1e-6 in about 30 s.

| bench | CPU time per corner |
|---|---|
| modulator (272 periods with d_cosim, extracted core) | 19 to 20 min at trtol 3 with eight simulations on eight cores, 29 to 30 min before (Modulator run, below) |
| injection (52 transients and a repeat, extracted core) | 4 to 6 min |
| ota_loop, gmc_loop, noise | under 10 s |
| comparator (97 strobes at reltol 1e-6) | about 30 s |
| startup (three ramps) | 12 s |
| make layout, then DRC, LVS and extraction | 2 s, then 11, 2 and 2 s |
| sequencer (Icarus) | 2 s |
| model (41 transients of the frontend fit, four other block decks, Verilator build, nine records of 66560 periods) | 13 to 15 min (model bench, below) |
| model_agreement (the same fit, then 272 periods of the transistor modulator) | 11.3 min at tt |
| fault gmc_zero_resistor_short (model at every corner) | 3.1 min |
| flow (OpenROAD, sky130hd, both Liberty corners) | 1.5 min, once |
| sine (make sine-typ, outside CI) | 3.1 h for 8448 periods on the earlier schematic; on the drawn core about 2 CPU-s a period on an idle core and 5.6 to 6.1 on a shared one at trtol 1; at trtol 3 over 4 h for 4352 periods (5 cycles in 4096 after 256) on a loaded machine, unfinished |

### Modulator run

Any XSPICE device in a circuit makes ngspice lower trtol from 7 to 1 for the whole circuit, and the modulator deck then spends about 10 ns after every edge of CLK_SLOT at steps of tens of ps while the DAC packets settle. The modulator and sine decks set `xtrtol=3` and select KLU. The table compares whole runs of the modulator bench at the kit's setting (trtol 1, sparse solver) with trtol 3 and with trtol 7, both with KLU, on the extracted core. They come from `signoff sim build/work/lead/val/speed.toml modulator --corner CORNER --out build/work/lead/val/CORNER`, a scratch configuration with the three corners of signoff/arlem.toml and no mismatch samples, in three copies of the project (trtol 1 in one, trtol 7 in this project, trtol 3 in the third), with x1 read 4 ns earlier than the bench reads it. That read point gave the same figures to four digits as the bench's own at trtol 1 and 7 (runs of the same bench in build/work/speed of another copy). CPU time is that of /usr/bin/time with eight simulations on the machine's eight cores.

| corner | trtol | ones in 256 | mean_corrected_error_pct | gain_error_pct | supply_uw | CPU time |
|---|---|---|---|---|---|---|
| tt | 1 | 102 | 0.331 | 0.843 | 158.12 | 28.8 min |
| tt | 3 | 102 | 0.332 | 0.847 | 158.13 | 20.2 min |
| tt | 7 | 100 | 0.321 | 0.818 | 157.97 | 14.2 min |
| ss_cold | 1 | 84 | 0.424 | 1.333 | 71.90 | 30.1 min |
| ss_cold | 3 | 84 | 0.423 | 1.332 | 71.92 | 19.7 min |
| ss_cold | 7 | 82 | 0.394 | 1.239 | 71.92 | 15.9 min |
| ff_hot | 1 | 130 | 0.283 | 0.564 | 261.44 | 28.9 min |
| ff_hot | 3 | 130 | 0.285 | 0.570 | 261.54 | 19.0 min |
| ff_hot | 7 | 130 | 0.296 | 0.590 | 260.82 | 14.0 min |

At trtol 3 the plain mean is the same at every corner, the corrected mean within 0.003 % FS, the gain error within 0.006 points and the supply within 0.04 %, in about a third less time. At trtol 7 the gain error at ss_cold moves by 0.09 points and the plain mean by two bits, so it is not used. A 5 ns step limit at trtol 7 and both clocks as behavioural sources were tried on the tt run and not taken (the latter lets the sequencer see an edge up to 0.7 ns late).

### Model bench

Nearly all of the model bench's time goes into the frontend fit deck, whose 41 transients of the extracted core are each reloaded, started from a fresh operating point and run for 600 ns. The parts below were timed at tt from the run folders of `signoff sim signoff/arlem.toml model --corner tt --out build/work/modelcost/base_tt` (before) and of the same command with `--out build/work/modelcost/after_tt` (after), and from runs of single composed decks under build/work/modelcost/exp. The machine was shared with three other simulations, so every figure here can move by a fifth with its load.

| part | CPU time at tt |
|---|---|
| fit_frontend.sp, 41 transients (42 before), the two decks side by side | 15.7 min (15.0 min) |
| one of those transients: reload after alterparam, operating point, 600 ns | 1.5 s, 2.6 s, 12.5 s |
| the kit's models and the netlist, loaded once per deck | about 1.5 s |
| fit_gmc.sp, fit_comparator.sp, the noise bench | 2 to 7 s, 11 to 27 s, 7 to 9 s |
| the gm-C loop bench up to dc_gain_db (whole bench before) | 10 s (15.5 s) |
| Verilator build | 15 to 20 s |
| nine records of 66560 periods | about 3 s each |
| whole bench, tt | 17.1 min before, 13.4 min after |
| whole bench, ss_cold (build/work/modelcost/base_ss_cold and after_ss_cold) | 17.5 min before, 14.8 min after |

The fit reads the smallest and the largest current step into the virtual ground, so the 5 uA step is no longer run. The gm-C loop bench is composed up to the line that prints dc_gain_db, the only figure the fit takes from it, so its dc sweeps are left out. Before and after, params.txt, the figures and the eight bitstreams are identical at tt and at ss_cold (model_sndr 79.54 and 78.70 dB). The changes themselves save about 20 CPU-seconds a corner, less than the machine's load moves: run side by side under build/work/modelcost/paired, the frontend deck with 41 transients took longer than the one with 42.

The rest of the bench was kept as it is, because its fit must stay exactly the same. A change of 1e-7 in kin and charge moves model_sndr by 0.06 dB at tt, and one of 1e-6 by 0.12 dB, because the records' bits change. Altering the sources of the frontend fit in place, with a reload only when the held x1 changes, would save the 1.5 s reload of most runs, but the levels then pass through another number parser and x1 moved by up to 0.2 uV in a trial of two runs. One deck for all five blocks would save about 1.5 s a deck and would change the time steps of each. KLU made a transient slower (19 s against 15 s) and changed x1 in its sixth digit. A table of the DAC packets' shares in the model and a Verilator build without timing support gave the same bits and no gain.

model_agreement runs the same fit and the fault gmc_zero_resistor_short reruns the model bench at every corner, so each of the nine fits of a CI run costs as much as above. The model benches and the fault now take about 2.3 CPU-hours with model_agreement's transistor runs left out, against the 55 CPU-minutes of the earlier circuit.

## Layout

![arlem_frontend as drawn by layout/frontend.py](doc/layout.png)

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside it |
| layout/ | the gdstk script that draws arlem_frontend from the kit's Magic device generators |
| rtl/, tb/, mk/ | the slot sequencer, its d_cosim wrapper, its self-checking bench and the make rules |
| benches/ | ngspice decks, one per bench |
| model/ | the real-number model, its fit decks and its description |
| arlem/ | Python: gm/ID tables, loop design, bitstream mean, charge fit, windowed FFT, summaries, the model's fit and runs, the datasheet, its records and its plots |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots and records, the design review, the DAC gain error, crossing runs and one note per design failure met |
| tests/ | pytest for the measurement code, planted faults |
