# ARLEM

ARLEM is a second-order, single-bit, continuous-time delta-sigma modulator on SKY130 for a microwatt sensor readout chip. It is specified for 72 dB SNDR in a 10 kHz band at a 2.56 MHz sample rate (OSR 128), from a 1.62 V to 1.98 V supply over -40 C to 85 C, untrimmed.

An active-RC first integrator (two-stage Miller OTA, 250 kOhm res_high_po input resistors, 6 pF MIM capacitors) feeds a source-degenerated gm-C second integrator with a zero resistor, and a StrongARM comparator with an SR latch decides once a period. The feedback DAC dumps each period's charge in four packets on a 10.24 MHz slot clock, a slot or half a slot apart, through four floating 0.249 pF unit capacitors and a 25 kOhm resistor in each dump path, so the OTA never takes more than a quarter of the charge at once. A small inverted unit beside each unit takes back the charge that the plates' parasitics and the virtual-ground error add. A constant-gm cell with start-up biases the OTA and the gm-C stage. The slot sequencer is the only logic, in SystemVerilog, run in ngspice through d_cosim and Icarus.

```
            R1 250k                              gm-C (Rz C2 zero)     StrongARM + SR latch
  INP ---/\/\/---+---|\                    X1 ---|gm|--+-- X2 ---|>o-- BIT --+
  INN ---/\/\/---+---| OTA (two-stage)         |      Rz                     |
                 |   |/  + C1 6 pF each        |      C2 2.5 pF              v
                 +--<-- four-slot DAC  <-- CHARGE[3:0] DUMPP[3:0] DUMPN[3:0] -- slot sequencer --> DOUT
                       (4 x 0.249 pF,                                      (STROBE; one flop takes BIT)
                        Rs 25k per path)      constant-gm bias with start-up feeds the OTA and gm-C
```

## Output

The modulator's output is the sequencer's DOUT, not the comparator's BIT. One flop takes BIT on the falling edge of CLK_SLOT 48.8 ns after STROBE rises, and that flop is DOUT and sets the polarity of every dump of the period, so the output is always the bit that the DAC used. The flow checks that BIT reaches exactly one flop. Unit 0 dumps from the next rising edge, one slot after the strobe, for three half-slots, and units 1 to 3 from the middle of their slots for two. doc/datasheet.md gives the pins, their reset values and the slot timing.

Every loop deck reads DOUT and checks it each period against the charge that the DAC put into x1 (dac_disagreements, a row held at 0) and against BIT mid-period, and gives BIT's latest edge after the strobe.

## Results

The figures below come from one clean-clone run of `.ci/run` with an empty HOME, on commit 3cf1cb1 (run folders build/signoff/arlem, build/signoff/arlem_frontend, build/signoff/arlem_bias and build/signoff/arlem_gmc). Commits after it change only documents, comments, the datasheet's wording and its test. The first integrator with its DAC (arlem_frontend) is simulated from its extracted layout (capacitance only), and the bias, gm-C stage and comparator from their schematics, which carry junction areas and estimated wire loads. The model rows come from the real-number model, fitted at each corner from block runs of that core. The margin is the worst corner's distance to the limit as a share of the limit.

| row | limit | tt | ss_cold | ff_hot | margin | source |
|---|---|---|---|---|---|---|
| modulator_mean, mean error at +0.4 V over 256 periods | at most 2 % FS | 0.60 | 0.24 | 0.67 | 66 % | extracted core |
| modulator_mean_mismatch, five fixed-seed samples at tt | at most 2 % FS | 0.16 to 0.59 | | | 71 % | extracted core |
| gain error from the corrected mean (no row) | | +0.82 % | +1.04 % | +0.57 % | | extracted core |
| supply_power, judged at tt | at most 180 uW | 158.1 | (72.0) | (261.5) | 12 % | extracted core |
| injection_nonlinearity, four slots, one period of dumps with a fixed bit from x1 = 0, input at its dc value | at most 0.1 % | 0.012 | 0.0025 | 0.061 | 39 % | extracted core |
| ota_phase_margin | at least 55 deg | 96.0 | 96.0 | 89.1 | 62 % | extracted core |
| ota_cm_phase_margin | at least 45 deg | 74.4 | 71.5 | 71.3 | 58 % | extracted core |
| gmc_cm_phase_margin | at least 45 deg | 117.6 | 116.8 | 117.6 | 159 % | schematic |
| input_noise, 10 Hz to 10 kHz, judged at tt | at most 30 uV rms | 27.9 | (32.3) | (23.3) | 7 % | extracted core, .noise |
| bias_startup, 100 us and 1 ms ramps | at most 10 us | 0 | 0 | 0 | | schematic |
| bias_startup_fast, 1 us ramp (project row) | at most 10 us | 0.46 | 0.78 | 0.62 | 92 % | schematic |
| model_sndr, -6 dBFS, noise included, eight seeds | at least 72 dB | 80.2 | 79.6 | 78.4 | 8.9 % | model |
| model_sndr_stretch (gates nothing) | at least 78 dB | 80.2 | 79.6 | 78.4 | met | model |
| model_agreement, mean at +0.4 V over 256 periods | at most 1.5 % FS | 0 | 0.78 | 0 | 48 % | model and extracted core |
| dac_disagreements, DOUT against the DAC's charge (project row) | 0 periods | 0 | 0 | 0 | | extracted core |
| DOUT against BIT mid-period, latest BIT edge (no row) | | 0, 2.7 ns | 0, 5.5 ns | 0, 2.2 ns | | extracted core |
| comparator_wrong_decisions, +-300 to +-1 mV (project row) | 0 strobes | 0 | 0 | 0 | | schematic |
| comparator_delay, 1 mV (project row) | at most 30 ns | 2.49 | 4.81 | 1.63 | 84 % | schematic |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown | 0, 0 | | | | Icarus |
| sequencer_setup_slack, sequencer_hold_slack, sequencer_route | at least 0 ns, 0 violations | 2.526, 0.127, 0 | | | | routed, OpenROAD |
| sequencer_bit_flops (project row) | 1 flop | 1 | | | | routed, OpenROAD |
| DRC, LVS and extraction of arlem_frontend, planted MIM-plate fault | clean, match, caught | pass | | | | layout |

signoff/arlem.toml ends in SIGNOFF PASS with all four of its faults caught. signoff/arlem_frontend.toml, signoff/arlem_bias.toml and signoff/arlem_gmc.toml end in SIGNOFF OPEN, because their rows are met with only the frontend drawn and a configuration of kind analog passes a row only when every block its bench uses is drawn (signoff/pending). Full scale from the replicas is 1.019, 1.258 and 0.798 V at tt, ss_cold and ff_hot.

The counts of DOUT against BIT and the latest BIT edge come from the modulator bench at the default tolerance, where the step control decides the comparator within some mV of zero. They have no row, because a decision taken there is still the one the DAC uses and is shaped by the loop (design failure note on the comparator's output flipping after the sample).

## Transistor SNDR

No transistor sine record of the circuit as it stands has been made. The record is 5 cycles in 4096 periods after 256 of settling at reltol 3e-5 (`make sine-corner SINE_CORNER=C SINE_PERIODS=4096 SINE_CYCLES=5`), and it is judged against 72 dB with the corner's thermal noise estimate added and against model_sine's figure at the deck's phase and its 16-phase mean and range, within 3 dB. Each record checks DOUT against the DAC's charge and BIT in every period, from the waveforms it writes. The model reads 80.6, 80.0 and 80.8 dB at tt, ss_cold and ff_hot on that record without noise (signoff sim signoff/arlem.toml model_sine with -D sine_periods=4096 -D sine_cycles=5, run folders build/work/ffhot/model_sine_CORNER_final). The design review's records of the circuit before the sequencer change, and the open gap at ff_hot, are in signoff/pending and the design failure notes.

## Use

    make sim-typ        # the modulator at tt, about 5 CPU-minutes, one summary line
    make check          # pytest, then every configuration in signoff/, the pending list and the datasheet

| target | what it runs |
|---|---|
| make corners | the modulator at tt, ss_cold and ff_hot, one summary line each |
| make injection | each period's charge against input, four slots and one, at tt |
| make blocks | the comparator's staircase and a short d_cosim check of the sequencer at every corner |
| make layout, make layout-png | arlem_frontend into build/layout (layout/README.md), and doc/layout.png |
| make flow | the sequencer through OpenROAD at both Liberty corners (flow/README.md) |
| make model, make model-curve | the real-number model at tt (model/README.md), and its SNDR against level into doc/records |
| make sine-corner SINE_CORNER=C SINE_PERIODS=4096 SINE_CYCLES=5 | the -6 dBFS transistor sine record at reltol 3e-5, stopped after 100 periods when its projected CPU time passes SINE_LIMIT_MIN (300) |
| make input-hd3 CORNER=C | the input path's third harmonic from dump windows of the extracted frontend |
| make comparator-replay CORNER=C | the loop's y replayed into the comparator at six tolerances, with the sequencer in d_cosim |
| make dc-sweep, make crossings, make block-mismatch | the modulator at five dc inputs, the block benches at the crossings of the ranges, five mismatch samples |
| make datasheet, make plots, make -j3 records | doc/datasheet.md from the last sign-off run, its plots, and its records |
| make loop, make gmid | the loop coefficients and the gm/ID tables that the sizes come from |

All but make check run outside CI. doc/simulation_cost.md gives what each costs.

## Sign-off

`signoff` is the sign-off command that the project needs beside ngspice 45 with d_cosim, Icarus Verilog 13, Verilator, Magic, netgen, KLayout, OpenROAD with the flow scripts and the sky130A PDK, and Python 3 with NumPy, gdstk and pytest. It judges the benches against the locked rows of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and `make check` prints that list.

## CPU time

The clean-clone run above took 37.0 minutes and 156 CPU-minutes on 8 cores (spec check 1478 s, faults 679 s), with nothing else simulating. That is over the 30 minutes and 80 CPU-minutes aimed at. The faults run one after another, and the model fault refits the model at every corner. The bench figures below are of single runs on this machine with a few other simulations beside them (/usr/bin/time, run folders under build/work/lead unless named). doc/simulation_cost.md holds the earlier measurements and the choice of trtol 3.

| bench | CPU time per corner |
|---|---|
| modulator, 280 periods | 4.9 to 5.1 min (mod2_CORNER), 1.2 CPU-s a period |
| injection, 52 transients and a repeat | about 5 min (inj2_ss_cold) |
| model_agreement, fit and modulator | 11.1 min (agree2_ss_cold) |
| flow, both Liberty corners, once | 1.8 min (flow) |
| make input-hd3 | 5 to 7 min (build/input-hd3/CORNER) |
| sine record of 4352 periods at reltol 3e-5 | at ff_hot 7.75 CPU-s a period over the first 100 periods on an idle machine, 562 CPU-minutes projected, which the bench's 300 refuse (build/work/lead/sine_budget) |

## Layout

![arlem_frontend as drawn by layout/frontend.py](doc/layout.png)

The first integrator with its DAC (arlem_frontend) is drawn by layout/frontend.py from the kit's Magic device generators (layout/README.md). The bias, gm-C stage and comparator are simulated from their schematics.

## Folders

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside it |
| rtl/, tb/ | the slot sequencer, its d_cosim wrapper and its self-checking testbench |
| benches/ | ngspice decks, one per bench |
| model/ | the real-number model, its fit decks and its equations |
| layout/, flow/ | the frontend's layout script, and the sequencer through OpenROAD |
| mk/ | make rules and the configurations of runs outside CI |
| arlem/ | Python: loop design, bitstream and decision checks, spectra, the model's fit and runs, the datasheet |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the DAC gain error, simulation cost, crossing runs and one note per design failure |
| tests/ | pytest for the measurement code, test cases and planted faults |
