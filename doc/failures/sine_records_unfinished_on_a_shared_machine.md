# Transistor sine records that did not finish, and the model's figures on earlier circuits

The transistor sine deck (benches/sine.sp) runs the whole modulator with a -6 dBFS tone of the corner's full scale and reads SNDR from a Hann-windowed FFT of the bitstream. Its record is meant to be set beside the real-number model's on the same conditions (bench model_sine), within 3 dB. Until the sequencer took BIT in one flop, no record of the circuit as it stood had finished in a working session: a record of 4096 periods after 256 of settling took more than 4 CPU-hours on a machine shared with CI and other simulations, and every start was stopped to give their cores back.

## Cause

A record costs about 2 CPU-seconds a period on an idle core and 5.6 to 6.1 on a shared one, and the runs were started beside CI, other simulations and each other. The cost was only known once a run had been stopped.

## Fix

The sine deck pauses after 100 periods to print its CPU time, and `make sine-corner` projects the whole record from it and stops the run when it would take more than SINE_LIMIT_MIN CPU-minutes (300 by default, the bench's limit). The record is 5 cycles in 4096 periods after 256 of settling, started only on the final circuit with nothing else simulating.

## History

The text below was the README's account of the sine runs and of the model on them before the sequencer change. Its run folders are those of the sessions that made them.

### Transistor runs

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

### Real-number model on those records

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
