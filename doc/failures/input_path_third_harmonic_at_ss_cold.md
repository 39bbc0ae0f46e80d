# Third harmonic of the input path at ss_cold: the dac packets cut the OTA's second stage off

A transistor run of the whole modulator at ss_cold (ss, -40 C, 1.62 V, res and cap high; -6 dBFS of the corner's 1.258 V full scale, 5 cycles in 4096 periods after 256 of settling, benches/sine.sp) read 71.6 dB SNDR without noise, with a third harmonic at -74.5 dBc and x1, x2 and the virtual ground peaking at 0.58, 0.75 and 0.10 V. With the 33.2 uV of input noise at that corner the SNDR falls under the 72 dB target. The same class of run reads about 84 dB at tt. The real-number model's fit, which takes the input only as a linear kin term, gained a cubic of 1.6e-3 per V^2 of kin when vin^2 and vin^3 columns were added to its solve (residual 28.9 to 12.9 uV at ss_cold), which predicts -76 dBc at -6 dBFS.

## Cause

**The OTA's second stage is cut off by every dac packet at ss_cold, and the input current sets for how long.** Each packet dumps one unit (0.249 pF at 0.8 V) through 2 x 25 kOhm into the virtual grounds, and its current, up to 12 uA at the start, goes through C1 into the OTA outputs. The second stage is class A: its nmos (w 1.2, L 0.5) sinks what its pmos load does not, and the pmos load gives a fixed current. The constant-gm bias gives 0.6 of its tt current at ss_cold (n UT ln 8 / R with UT at -40 C and R at res high), and the second stage's current, set by its nmos at the first-stage loads' vgs plus the degeneration drop, falls further:

| operating point, schematic, per side | tt | ss_cold |
|---|---|---|
| first-stage tail | 10.2 uA | 6.4 uA |
| second stage (nmos = pmos load) | 14.5 uA | 5.7 uA |
| error amplifier pair of the cmfb | 1.14 / 0.79 uA | 0.50 / 0.83 uA |

A one-window run at ss_cold (four-slot dumps of bit 0 at vin = +0.6 V, schematic, build/work/inputpath/wave) shows one nmos under 1 uA (down to 0.3 uA) for 29 ns of each packet while the other peaks at 19.5 uA, the input pair steered from 3.2/3.2 to 0.8/6.1 uA, and the virtual ground at 100 mV differential. The input's own current (1.2 uA a side at 0.6 V) already moves the two nmos from 6.4/6.4 to 5.1/7.8 uA before the packet, so the length of the cut-off, and with it the virtual ground's excursion, the settling of the unit and the charge left on it, follow the input. At tt the stage carries 14.5 uA against the same 12 uA and stays on.

The input resistors are not the cause in simulation: the kit's res_high_po model in ngspice is a linear resistor with linear capacitance to its third terminal (libs.tech/combined/continuous/models_resistors.spice; its voltage-coefficient terms are commented out, "to be verified in the future"), so R1's voltage coefficient and body effect are zero in every run here. The real device's voltage coefficient is not covered by any figure in this note.

### The measures

**Dump windows** (build/work/inputpath/tools/hd3.py). The injection bench's window, four-slot dumps of one bit from x1 held at 0 by .ic and the input stepped to a dc value at 10 ns, is run at 15 inputs from -0.7 to +0.7 V for both bits and with no dump, plus the fit deck's state sweep (x1 from -0.6 to +0.6 V at zero input). From the two bits at each input the loop's bitstream mean is m = -A/B, A the half sum and B the half difference of dx1, the input part of A scaled from the window to one period. The HD3 is that of m(vin) for a sine of 0.629 V peak (-6 dBFS at ss_cold; 0.51 V at tt). The same runs are also fitted as arlem/fit.py's frontend solve with vin^2 and vin^3 columns.

**The fit's cubic is mostly the OTA's lag behind the bench's input step.** The fit deck and the injection bench read x1 at 60 ns, 45 ns after the input step. At ss_cold x1(60 ns) itself carries a cubic of -595 uV/V^3 of vin, while x1 at 600 ns counted from its .ic value carries -7 uV/V^3 with no dump: the OTA slews on the step and has not caught up at 60 ns, but no charge is lost. Read from before the step, the linear solve's residual is 13.5 uV instead of 28.4 uV, and the cubic is -4.3e-4 per V^2 (-87.5 dBc) instead of +1.6e-3 (-76 dBc). The agreement of the model's -76 dBc with the transistors' -74.5 dBc was therefore partly chance; the step response and the packets fail for the same reason, and both go with the fix (below). The fit deck then read x1start 45 ns after the input step, so the model's input terms carried some of the OTA's lag behind that step, which the loop never sees. It now reads x1 185 ns after the step (design failure note on the model fit read behind the input step).

Read from before the step, the windows give at ss_cold (extracted core unless marked; HD3 at -6 dBFS, dBc):

| case | m(vin) | of which: no-dump ramp | dump interaction | dump charge B | fit with vin^3 |
|---|---|---|---|---|---|
| as drawn | -81.1 | -116.3 | -84.2 | -92.0 | -87.5 |
| schematic | -81.2 | -115.0 | -85.0 | -90.9 | -100.8 |
| schematic, linear OTA (one pole at 9 MHz, gain 1000, ideal outputs) | -112.9 | -136.7 | -113.7 | -146.1 | -118.4 |
| schematic, dac gates ideal 1 kOhm switches | -93.8 | -103.6 | -89.3 | -93.7 | -90.4 |
| schematic, second-stage nmos w 2.4 (and cmfb diode w 1) | -104.3 | -98.5 | -106.2 | -99.3 | -96.4 |
| as drawn after the fix | -98.8 | -97.8 | -108.7 | -105.7 | -96.2 |

Each part is taken with the others made linear; the parts of one case add with their signs, so they do not sum in dB. The fit column scatters more than m(vin), because its x1 terms take up part of the input's effect differently in each case; m(vin) is the figure the table is read by. The OTA carries the cubic: a linear OTA with the same speed takes it 30 dB down, while ideal dac switches leave most of it (their faster packets raise the virtual ground's peak at zero input from 94 to 113 mV). The virtual ground's peak at zero input is 85 mV as drawn before the fix and 58 mV after. A first-stage tail of twice the width (w 48) with the loads, the second stage and the cmfb left as they were threw the OTA out of its operating range (-29 dBc) and was not pursued: doubling the first stage would mean resizing its loads, degeneration and load resistors as well. At tt the same windows give -105.1 dBc (fit -91.5; -93.1 with x1 read at 60 ns, as the model's fit found) before the fix and -114.6 dBc (fit -94.7) after.

**Dc transfer of the whole modulator** (build/work/inputpath/tools/dcsweep.py). The windows hold x1 at one state. The loop's own static transfer comes from the modulator bench's deck (benches/modulator.sp as signoff composes it at ss_cold, extracted core) run at dc inputs for 384 periods after the 17th strobe, printing x1 at one phase and the bit of every period. The first integrator's charge balance over periods a to b gives y = (1 - 2 mean bit) - (x1(b) - x1(a)) / (N c) = -(kin vin + mean error) / c exactly, with c the charge of one period in x1 (0.26 V); the ends are chosen with the same bits around them and x1 within a few mV, so neither c nor the partial dump at the ends matters. y against vin gives the loop's third harmonic at -6 dBFS.

No figure of this measure is given yet: its runs before and after the fix (build/work/inputpath/dc/killed_ss_cold_base, killed_ss_cold_after) were stopped on the shared machine before they ended, and a sine run on transistors at ss_cold with the fix has not been made, so the loop's own third harmonic after the fix stands on the windows and the injection bench only.

## Fix

cells/arlem_ota.spice, inside the drawn arlem_frontend:

- Second-stage nmos XMN6P/N w 1.2 to 2.4 um (L 0.5): 31 uA a side at tt and 13 uA at ss_cold instead of 14.5 and 5.7 uA, so the stage covers the packets' 12 uA at every corner.
- Miller zero resistors XRCP/N 25 to 17.6 kOhm (l 52 to 36 um): the zero sits at 1 / (Cc (Rz - 1/gm6)); twice the second stage's gm takes about 7 kOhm off 1/gm6 at ss_cold, and 17.6 kOhm keeps the zero where 25 kOhm had it. With 25 kOhm the 2.4 um stage kept the loop gain above 0 dB to 99 MHz, 53.5 deg at ff_hot on the schematic.
- Cmfb pmos diode XMPC3 w 2 to 1 um: each second-stage load is now 32 times the diode's current, so the error amplifier stays near balance (1.31/0.63 uA at tt, 0.68/0.67 uA at ss_cold); with w 2 its pair went all to one side at tt and the outputs sat at 0.23 V. The outputs' common mode is 0.649, 0.699 and 0.612 V at tt, ss_cold and ff_hot (schematic), against 0.675, 0.729 and 0.636 V before. A diode of 0.8 um balanced it better but left 57.6 deg of common-mode margin at ss_cold on the schematic against 64.4 deg with 1 um.

layout/frontend.py draws the OTA from the netlist, so `make layout` redrew the cell with no change to the script or to layout/README.md: the rows are the same, the resistor row between the Miller and sense capacitors is 16 um shorter (145.7 x 492.4 um, 71765 um2). `signoff run signoff/arlem_frontend.toml --only drc,lvs,pex` passes (Magic and KLayout DRC clean, 315 devices and 26 ports match).

## Figures before and after

Extracted arlem_frontend, bias, gm-C and comparator from their schematics. Before: the clean-clone CI run in the README (the injection runs of this work timed out on the shared machine) and this work's runs in build/work/inputpath/base; after: build/work/inputpath/after.

| row (limit) | tt before / after | ss_cold before / after | ff_hot before / after |
|---|---|---|---|
| ota_phase_margin (min 55 deg) | 83.0 / 97.9 | 78.3 / 98.5 | 77.9 / 90.5 |
| ota_cm_phase_margin (min 45 deg) | 70.4 / 61.4 | 57.9 / 56.8 | 69.2 / 59.3 |
| OTA loop crossover (MHz) | 16.4 / 22.9 | 8.3 / 11.8 | 20.7 / 28.7 |
| injection_nonlinearity, four slots (max 0.1 %) | 0.013 / 0.012 | 0.019 / 0.0023 | 0.062 / 0.057 |
| one slot, for comparison | 0.014 / 0.012 | 0.128 / 0.024 | 0.064 / 0.059 |
| virtual-ground peak, four slots (mV) | 87 / 64 | 85 (this work) / 64 | / 64 |
| residue_pct at zero input | / 0.16 | 1.49 (this work) / 1.10 | / 0.019 |
| input_noise (max 30 uV at tt) | 28.9 / 27.9 | (33.2 / 32.3) | (24.3 / 23.3) |

Not measured after the fix: supply_power and modulator_mean (the modulator bench at each corner), whose runs were stopped on the shared machine as the dc transfer's were. From the operating points the second stage draws 2 x 16.6 uA more at tt, which puts the supply at about 99 + 60 = 159 uW against the 180 uW limit; the four-slot residue at ss_cold fell from 1.49 to 1.10 %, which moves the dac's gain there by about 0.4 %, about 0.13 % of full scale at the bench's +0.4 V, against the 2 % limit of modulator_mean and its 0.24 % before.

The differential margins grow because the zero now lies where it did with a faster second pole. The common-mode loop loses 9 to 10 deg at tt and ff_hot, where the mirror's gain into the outputs is twice what it was, and 1 deg at ss_cold. The input noise falls by 1 uV at tt because the second stage's flicker noise, referred to the input, falls with its area.

The table above is of the repair alone. The project also carries the common-mode sense's feed-forward capacitors at 0.2 pF (design failure note on the OTA loops at ss_cold with passives low), and with both the extracted OTA loop gives 96.0/74.4, 96.0/71.5 and 89.1/71.3 deg (differential/common mode) at tt, ss_cold and ff_hot, and 84.4/55.2 deg at the crossing with passives low (`signoff sim signoff/arlem.toml ota_loop noise --corner CORNER --out build/work/final/blocks_CORNER` and `signoff sim mk/crossings.toml ota_loop --corner CROSSING --samples 0 --out build/work/final/ota_loop_CROSSING`). The input noise is 27.9, 32.3 and 23.3 uV. The modulator, supply and model rows of the circuit as it stands have not yet come from a clean-clone run. The scripts named below are scratch files of that copy and are not part of the project.

## Commands and run folders

All under build/work/inputpath/ of a copy of the project at the repair.

- Block benches, after: `signoff sim signoff/arlem.toml ota_loop|noise --corner tt|ss_cold|ff_hot --out build/work/inputpath/after/BENCH_CORNER`; before: the same into base/. Crossings: `signoff sim mk/crossings.toml ota_loop --corner CROSSING --samples 0 --out build/work/inputpath/after/crossing_ota_CROSSING`.
- Injection and modulator, after: the decks signoff composed (base/injection_ss_cold/spec/injection/ss_cold/run.sp, base/modulator_ss_cold/spec/modulator/ss_cold/run.sp) with each corner's header and the new extracted netlist, run in ngspice without signoff's time-out, which the loaded machine exceeded: `python3 build/work/inputpath/tools/direct.py RUN_FOLDER CORNER build/work/inputpath/cells/ext_after.spice build/work/inputpath/after/BENCH_CORNER`, then `python3 -m arlem.injection|arlem.modulator build/work/inputpath/after/BENCH_CORNER/run.log`.
- Windows: `python3 build/work/inputpath/tools/hd3.py --header RUN.sp --cells CELLS --out build/work/inputpath/hd3/CASE [--amp 0.51]` and `--analyse --pre` for x1 from before the step (hd3_pre.txt; hd3.txt reads x1 at 60 ns as the fit deck does). Cases ss_cold_ext, ss_cold_sch, ss_cold_linota, ss_cold_idealdac, ss_cold_mn6x2, ss_cold_tailx2, ss_cold_ext_after, tt_ext_before, tt_ext_after; cell sets in build/work/inputpath/cells (tools/variants.py, tools/acsweep.py).
- Dc transfer: `python3 build/work/inputpath/tools/dcsweep.py --run build/work/inputpath/base/modulator_ss_cold/spec/modulator/ss_cold --cells CELLS --out build/work/inputpath/dc/ss_cold_base|ss_cold_after --levels ...`.
- Operating points: build/work/inputpath/op; packet waveform: build/work/inputpath/wave.
