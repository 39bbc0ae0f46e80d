# Third harmonic of the input path at ss_cold: the dac packets cut the OTA's second stage off

A transistor run of the whole modulator at ss_cold (ss, -40 C, 1.62 V, res and cap high, -6 dBFS of the corner's 1.258 V full scale, 5 cycles in 4096 periods after 256 of settling, benches/sine.sp) read 71.6 dB SNDR without noise, with a third harmonic at -74.5 dBc and x1, x2 and the virtual ground peaking at 0.58, 0.75 and 0.10 V. With the 33.2 uV of input noise at that corner the SNDR falls under the 72 dB target. The same class of run reads about 84 dB at tt. The real-number model's fit, which then took the input only as a linear kin term, gained a cube of 1.6e-3 per V^2 of kin when the input's square and cube were added to its solve (residual 29.4 to 12.1 uV at ss_cold), and that cube alone predicts -76.3 dBc at -6 dBFS (design failure note on the model without the input's cube).

## Cause

**The OTA's second stage is cut off by every dac packet at ss_cold, and the input current sets for how long.** Each packet dumps one unit (0.249 pF at 0.8 V) through 2 x 25 kOhm into the virtual grounds, and its current, up to 12 uA at the start, goes through C1 into the OTA outputs. The second stage is class A. Its nmos (w 1.2, L 0.5) sinks what its pmos load does not, and the pmos load gives a fixed current. The constant-gm bias gives 0.6 of its tt current at ss_cold (n UT ln 8 / R with UT at -40 C and R at res high), and the second stage's current, set by its nmos at the first-stage loads' vgs plus the degeneration drop, falls further:

| operating point, schematic, per side, before the repair | tt | ss_cold |
|---|---|---|
| first-stage tail | 10.2 uA | 6.4 uA |
| second stage (nmos = pmos load) | 14.5 uA | 5.7 uA |
| error amplifier pair of the cmfb | 1.14 / 0.79 uA | 0.50 / 0.83 uA |

A one-window run at ss_cold (four-slot dumps of bit 0 at vin = +0.6 V, schematic) shows one nmos under 1 uA (down to 0.3 uA) for 29 ns of each packet while the other peaks at 19.5 uA, the input pair steered from 3.2/3.2 to 0.8/6.1 uA, and the virtual ground at 100 mV differential. The input's own current (1.2 uA a side at 0.6 V) already moves the two nmos from 6.4/6.4 to 5.1/7.8 uA before the packet, so the length of the cut-off, and with it the virtual ground's excursion, the settling of the unit and the charge left on it, follow the input. At tt the stage carries 14.5 uA against the same 12 uA and stays on.

The operating points and the one-window waveform above come from runs of a copy of the project at the repair that the project does not contain, and they cannot be repeated with its targets.

The input resistors are not the cause in simulation. The kit's res_high_po model in ngspice is a linear resistor with linear capacitance to its third terminal (libs.tech/combined/continuous/models_resistors.spice, whose voltage-coefficient terms are commented out, "to be verified in the future"), so R1's voltage coefficient and body effect are zero in every run here. The real device's voltage coefficient is not covered by any figure in this note.

## Dump windows

`make input-hd3 CORNER=C` measures the input path's third harmonic from dac windows of the extracted arlem_frontend, with arlem_bias, arlem_gmc and arlem_comparator from their schematics, at one corner. It runs the deck mk/input_hd3.sp in the configuration mk/input_hd3.toml, and arlem/inputpath.py reads the deck's log. The run folder is build/input-hd3/C, with the deck and its log in spec/input_hd3/C and the figures in figures.txt.

The deck has the circuit, dac controls and read times of the model's fit deck (model/fit_frontend.sp). x1 is held at zero by .ic, and the input steps to its dc value at 10 ns. Four-slot packets start at 200 ns with the slot times of the sequencer as it stands, and x1 is read at 195 ns, 185 ns after the step, and at 700 ns. Each of 15 inputs from -0.7 to +0.7 V is run with the dumps of bit 0, with those of bit 1, and with no dump, which makes 45 transients of 700 ns, 5 to 7 CPU-minutes a corner.

With A the half sum and B the half difference of the two bits' change in x1, the loop's bitstream mean at one input (+1 for a low bit) is

    m = -(ramp + interaction) / B

The ramp is the change with no dump, scaled from the 505 ns window to one period of 390.625 ns, and the interaction is A less the change with no dump. B is the dump charge. A polynomial of degree 5 is fitted to m(vin) over the whole sweep, and the full scale is the input at which its slope at zero reaches one, that is the dump charge over the input's rate per period, as the model's fit takes it. HD3 is the third harmonic of m(vin) for a sine of half that full scale (-6 dBFS), from a polynomial of degree 5 over the inputs up to 0.15 V beyond the tone's peak. The inputs beyond are left out because at ff_hot the dump charge falls off past 0.5 V, where the tone does not reach.

The three parts are each taken with the others made linear, the ramp and the interaction replaced by their least-squares lines and B by its mean. The parts add with their signs, so they do not sum in dB. The floor is the standard error of HD3 from the scatter of m about its polynomial. The same runs are also read from 5 ns, before the step, with the input counted from the middle of its 10 to 15 ns ramp, which is how the earlier figures below were read. tests/test_inputpath.py checks the reading on records made from a known m(vin). A cube that gives -80.0 dBc at the tone's amplitude reads back within 0.1 dB, whether it lies in the ramp or the interaction, a square of B reads as the charge part, a linear path reads below -200 dBc, and a record that lacks an input or a bit raises a MeasurementError.

## Figures of the circuit as it stands

Extracted arlem_frontend, with the OTA's second stage at twice its current, the common-mode sense's feed-forward capacitors at 0.2 pF and the sequencer's present slot times (unit 0 dumping for three half-slots from h2). Run as `make input-hd3 CORNER=C`, with run folders build/input-hd3/tt, build/input-hd3/ss_cold and build/input-hd3/ff_hot.

| make input-hd3 | tt | ss_cold | ff_hot |
|---|---|---|---|
| full scale, dump charge over the input's rate | 1.014 V | 1.248 V | 0.796 V |
| tone's peak, inputs fitted | 0.507 V, +-0.6 V | 0.624 V, +-0.7 V | 0.398 V, +-0.5 V |
| HD3 of m(vin), x1 read at 195 ns | -139.6 dBc, below its floor | -101.7 dBc | -98.2 dBc |
| its floor from the scatter of m | -126.0 dBc | -120.4 dBc | -122.2 dBc |
| HD3 of m(vin), x1 read before the step | -120.3 dBc | -100.4 dBc | -95.6 dBc |
| HD2 of m(vin), x1 read at 195 ns | -107.7 dBc | -114.9 dBc | -110.2 dBc |
| no-dump ramp alone | -98.2 dBc | -98.4 dBc | -90.2 dBc |
| dump interaction alone | -93.2 dBc | -104.4 dBc | -85.5 dBc |
| dump charge B alone | -89.3 dBc | -100.2 dBc | -80.3 dBc |
| cube of m against its slope | -6.8e-5 per V^2 | -8.6e-5 per V^2 | 8.0e-5 per V^2 |
| dump charge B at zero input | 0.2587 V | 0.2589 V | 0.2570 V |
| virtual-ground peak at zero input, four slots | 57.3 mV | 57.2 mV | 57.6 mV |

At every corner the windows put the input path's third harmonic 25 dB or more under the loop's 72 dB budget. The three parts lie up to 50 dB above the whole and largely cancel, so m(vin) is the figure the table is read by. ff_hot reads the highest harmonic, where the dump charge B is the largest part. Read at the replicas' full scale of 1.258 V at ss_cold (0.629 V peak, `python3 -m arlem.inputpath build/input-hd3/ss_cold/spec/input_hd3/ss_cold/run.log --full-scale 1.258`), the windows give -101.6 dBc, and -100.3 dBc read before the step. With unit 0 dumping for two half-slots from h2, a schedule that was not kept (design failure note on the slot-0 unit's window), the same target read -122.6, -112.8 and -97.4 dBc.

## Figures of the circuit before the repair

The cases below were read from dump windows of the same kind, on the circuit before the repair and on variants of it, in runs of a copy of the project that the project does not contain. They cannot be repeated with make input-hd3, which runs the cells as they stand. Their windows were those of the injection bench of that time, with packets from 100 ns at the sequencer's earlier slot times and x1 read from before the step, so they compare with the row read before the step above only to within a few dB. The tone was 0.629 V at ss_cold and 0.51 V at tt, from the replicas' full scale.

| case, ss_cold | m(vin) | no-dump ramp | dump interaction | dump charge B | fit with vin^3 |
|---|---|---|---|---|---|
| as drawn | -81.1 | -116.3 | -84.2 | -92.0 | -87.5 |
| schematic | -81.2 | -115.0 | -85.0 | -90.9 | -100.8 |
| schematic, linear OTA (one pole at 9 MHz, gain 1000, ideal outputs) | -112.9 | -136.7 | -113.7 | -146.1 | -118.4 |
| schematic, dac gates ideal 1 kOhm switches | -93.8 | -103.6 | -89.3 | -93.7 | -90.4 |
| schematic, second-stage nmos w 2.4 (and cmfb diode w 1) | -104.3 | -98.5 | -106.2 | -99.3 | -96.4 |

All figures are HD3 in dBc. The fit column is arlem/fit.py's frontend solve with the input's square and cube, and it scatters more than m(vin) because its x1 terms take up part of the input's effect differently in each case. The OTA carries the cube. A linear OTA with the same speed takes it 30 dB down, while ideal dac switches leave most of it (their faster packets raised the virtual ground's peak at zero input from 94 to 113 mV). The virtual ground's peak at zero input was 85 mV as drawn before the repair, against the 57.2 mV that make input-hd3 reads at ss_cold now. At tt the circuit as drawn before the repair read -105.1 dBc. A first-stage tail of twice the width (w 48), with the loads, the second stage and the cmfb left as they were, threw the OTA out of its operating range (-29 dBc) and was not pursued, because doubling the first stage would mean resizing its loads, degeneration and load resistors as well.

**The fit's cube was mostly the OTA's lag behind the input step.** The fit deck and the injection bench then read x1 at 60 ns, 45 ns after the step. In the same runs of the circuit before the repair, x1 at 60 ns carried a cube of -595 uV/V^3 of the input at ss_cold, while x1 at 600 ns counted from its .ic value carried -7 uV/V^3 with no dump, so the OTA slewed on the step and had not caught up at 60 ns, but lost no charge. Read from before the step, the fit's cube was -4.3e-4 per V^2 (-87.5 dBc) instead of +1.6e-3 (-76 dBc). The agreement of the model's -76 dBc with the transistors' -74.5 dBc was therefore partly chance. These figures come from the same runs that the project does not contain. The fit deck now reads x1 185 ns after the step (design failure note on the model fit read behind the input step), and make input-hd3 reads it there. On the circuit as it stands the two read points of make input-hd3 differ by 2.5 to 6.6 dB, all below -94 dBc.

**Dc transfer of the whole modulator.** The windows hold x1 at one state. A measure of the loop's own static transfer, from the modulator deck at dc inputs over 384 periods and the first integrator's charge balance, was written outside the project. Its runs before and after the repair were stopped on the shared machine before they ended, so it gave no figure, and the project has no target for it. The loop's own third harmonic after the repair therefore rests on the windows, the injection bench and the model, until a transistor sine run at ss_cold of the repaired circuit ends (design failure note on the transistor sine records that did not finish).

## Fix

cells/arlem_ota.spice, inside the drawn arlem_frontend:

- Second-stage nmos XMN6P/N w 1.2 to 2.4 um (L 0.5). The stage then carries 31 uA a side at tt and 13 uA at ss_cold instead of 14.5 and 5.7 uA, which covers the packets' 12 uA at every corner.
- Miller zero resistors XRCP/N 25 to 17.6 kOhm (l 52 to 36 um). The zero sits at 1 / (Cc (Rz - 1/gm6)). Twice the second stage's gm takes about 7 kOhm off 1/gm6 at ss_cold, and 17.6 kOhm keeps the zero where 25 kOhm had it. With 25 kOhm the 2.4 um stage kept the loop gain above 0 dB to 99 MHz, 53.5 deg at ff_hot on the schematic.
- Cmfb pmos diode XMPC3 w 2 to 1 um. Each second-stage load is now 32 times the diode's current, so the error amplifier stays near balance (1.31/0.63 uA at tt, 0.68/0.67 uA at ss_cold). With w 2 its pair went all to one side at tt and the outputs sat at 0.23 V. The outputs' common mode is 0.649, 0.699 and 0.612 V at tt, ss_cold and ff_hot (schematic), against 0.675, 0.729 and 0.636 V before. A diode of 0.8 um balanced it better but left 57.6 deg of common-mode margin at ss_cold on the schematic against 64.4 deg with 1 um.

The currents, common-mode voltages and trial margins in this list come from operating-point and OTA loop runs of the copy of the project at the repair, with cell variants that the project does not contain.

layout/frontend.py draws the OTA from the netlist, so `make layout` redrew the cell with no change to the script or to layout/README.md. The rows are the same, and the resistor row between the Miller and sense capacitors is 16 um shorter (145.7 x 492.4 um, 71765 um2). `signoff run signoff/arlem_frontend.toml --only drc,lvs,pex` passes (Magic and KLayout DRC clean, 315 devices and 26 ports match).

## Figures before and after

Extracted arlem_frontend, with arlem_bias, arlem_gmc and arlem_comparator from their schematics. Before is the last clean-clone CI run of the earlier circuit (run folder build/signoff/arlem_frontend of that run). The OTA loop rows after the repair alone come from `signoff sim signoff/arlem.toml ota_loop noise --corner CORNER --out build/work/inputpath/after/BENCH_CORNER` in the copy of the project at the repair. The injection rows are of the circuit as it stands, from `signoff sim mk/input_hd3.toml injection --corner CORNER --out build/input-hd3/injection-CORNER` after `make layout`.

| row (limit) | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| ota_phase_margin (min 55 deg), repair alone | 83.0 / 97.9 | 78.3 / 98.5 | 77.9 / 90.5 |
| ota_cm_phase_margin (min 45 deg), repair alone | 70.4 / 61.4 | 57.9 / 56.8 | 69.2 / 59.3 |
| OTA loop crossover (MHz), repair alone | 16.4 / 22.9 | 8.3 / 11.8 | 20.7 / 28.7 |
| input_noise (max 30 uV at tt), repair alone | 28.9 / 27.9 | (33.2 / 32.3) | (24.3 / 23.3) |
| injection_nonlinearity, four slots (max 0.1 %), as it stands | 0.013 / 0.012 | 0.019 / 0.0025 | 0.062 / 0.061 |
| one slot, for comparison, as it stands | 0.014 / 0.012 | 0.128 / 0.0066 | 0.064 / 0.063 |
| virtual-ground peak, four slots (mV), as it stands | 87 / 62.5 | / 62.5 | / 62.5 |
| residue_pct at zero input, as it stands | / 0.16 | 1.49 / 1.03 | / 0.018 |

The differential margins grow because the zero now lies where it did with a faster second pole. The common-mode loop loses 9 to 10 deg at tt and ff_hot, where the mirror's gain into the outputs is twice what it was, and 1 deg at ss_cold. The input noise falls by 1 uV at tt because the second stage's flicker noise, referred to the input, falls with its area.

The residue is the larger of the two bits' at zero input in the same injection runs. The figure before the repair at ss_cold (1.49 %) and the virtual-ground peak of 85 mV there came from runs that the project does not contain. The same runs after the repair, with the sequencer's earlier slot times, gave a residue of 0.16, 1.10 and 0.019 % at tt, ss_cold and ff_hot, about what they give now. With unit 0 dumping for two half-slots from h2, a schedule that was not kept, the residue rose to 0.91, 2.48 and 0.38 % (design failure note on the slot-0 unit's window).

The project also carries the common-mode sense's feed-forward capacitors at 0.2 pF (design failure note on the OTA loops at ss_cold with passives low). With both changes the extracted OTA loop gives 96.0/74.4, 96.0/71.5 and 89.1/71.3 deg (differential/common mode) at tt, ss_cold and ff_hot, and 84.4/55.2 deg at the crossing with passives low (`signoff sim signoff/arlem.toml ota_loop noise --corner CORNER --out build/work/final/blocks_CORNER` and `signoff sim mk/crossings.toml ota_loop --corner CROSSING --samples 0 --out build/work/final/ota_loop_CROSSING`). The input noise is 27.9, 32.3 and 23.3 uV.

supply_power and modulator_mean (the modulator bench at each corner) were not measured in the copy at the repair, because their runs were stopped on the shared machine. The operating points of that copy, which the project does not contain, put the second stage at 2 x 16.6 uA more at tt, so the supply was estimated at about 99 + 60 = 159 uW against the 180 uW limit.

## Runs

| run | what it gives | source |
|---|---|---|
| `make input-hd3 CORNER=tt`, `ss_cold`, `ff_hot`, run folders build/input-hd3/CORNER | the windows' harmonics, parts, full scale and virtual-ground peak of the circuit as it stands | extracted core |
| `signoff sim mk/input_hd3.toml injection --corner CORNER --out build/input-hd3/injection-CORNER` | injection rows of the circuit as it stands | extracted core |
| `signoff sim signoff/arlem.toml ota_loop noise --corner CORNER`, run folders build/work/inputpath/after and base of a copy of the project at the repair | OTA loop and noise rows, repair alone | extracted core |
| `signoff sim signoff/arlem.toml ota_loop noise --corner CORNER --out build/work/final/blocks_CORNER` | OTA loop and noise of the circuit as it stands | extracted core |
| operating points, packet waveform, the cases of the circuit before the repair and their fit column, the read at 60 ns, the dc transfer runs, and the injection runs of the copy at the repair | figures marked as such above | runs the project does not contain, which cannot be repeated |
