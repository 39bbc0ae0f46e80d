# ARLEM

ARLEM is a second-order, single-bit, continuous-time delta-sigma modulator on SKY130 for a microwatt sensor readout chip. It is specified for 72 dB SNDR in a 10 kHz band at a 2.56 MHz sample rate (OSR 128), from a 1.62 V to 1.98 V supply over -40 C to 85 C, untrimmed.

The feedback DAC is a multi-rate switched-capacitor DAC. Each period's charge is dumped in four equal packets, one per slot of a 10.24 MHz slot clock, through four floating unit capacitors, so the first-integrator OTA never takes more than a quarter of the charge at once. Each packet passes through a res_high_po resistor on the virtual-ground side of its switches, which sets the packet time constant (13 ns at tt) and keeps the OTA out of slew. A small inverted unit beside each unit, charged the other way round, takes back the charge that the plates' parasitics and the virtual-ground error add, so the DAC delivers 8 Cu Vref a period within 0.5 %. The slot sequencer is the only logic. It is SystemVerilog, run in ngspice through d_cosim and Icarus.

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

The first integrator with its DAC (arlem_frontend) is drawn, and every figure marked extracted was simulated on its extracted netlist (capacitance only) with the bias, gm-C stage and comparator from their schematics, which carry junction areas and estimated wire loads. Every block bench takes its bias from the IP's own arlem_bias cell. The table gives the figures of the clean-clone run of `.ci/run` (`signoff run` of both configurations, run folders build/signoff/arlem and build/signoff/arlem_frontend). The margin is the worst corner's distance to the limit as a share of the limit. No figure comes from a model yet.

RESULTS_TABLE

At tt the OTA's loop crosses at UGF_TT MHz (ss_cold UGF_SS, ff_hot UGF_FF). The supply row is judged at tt only, the other corners are shown in parentheses, and so is the noise row, whose estimate is printed at every corner for the model. The noise row is an estimate: .noise with the DAC held, every share other than R1 scaled by 1 + Vfs/Vref (2.27 at tt), plus the DAC's kT/C term of 10.3 uV. The OTA's flicker noise (its second stage, loads and input pair) sets most of it, so the noise row keeps only 4 % of margin. Larger second-stage devices gained 1.6 uV and cost phase margin at ff, so they were not kept.

The four-slot DAC shows in the virtual-ground excursion, VG_TT mV differential at tt against VG1_TT mV for one dump of all four units, and in the linearity where the OTA is slowest: at ss_cold one slot gives ONE_SS % of full charge, over the 0.1 % limit, against FOUR_SS % for four slots. At tt and ff_hot both modes are alike, and the bow that remains comes from the OTA's finite gain over the x1 swing. The injection bench repeats its null point with a smaller step limit, and the two differ by about 0.001 % of full charge, the sweep's numerical floor.

The gain error of the DAC and each of its terms are described in doc/gain_error.md. The start-up delay after a 1 us supply ramp is held by the project's own row bias_startup_fast at the locked 10 us.

### DC sweep

DC_SWEEP

### Transistor SNDR

SINE_TEXT

### Crossings and mismatch

doc/crossings.md holds the runs at the crossings of the specification's ranges and the fixed-seed mismatch runs of the OTA loop and the injection sweep.

## Use

Run the modulator at typical. It takes about 10 minutes on one core and ends in a one-line summary of the mean, its ideal and the error:

    make sim-typ

Run the tests, then both sign-off configurations side by side, then print the pending list:

    make check

| target | what it runs |
|---|---|
| make corners | the modulator at tt, ss_cold and ff_hot, one summary line each |
| make injection | each period's charge against input, four slots and one, at tt |
| make layout | draws arlem_frontend into build/layout (layout/README.md), `make layout-png` renders doc/layout.png |
| make dc-sweep | the modulator at tt at five DC inputs over +-0.6 V (use -j3), outside CI |
| make sine-typ | the whole modulator at tt with a -6 dBFS sine, 8192 periods after settling, outside CI |
| make crossings, make block-mismatch | the block benches at the crossings of the ranges, and five mismatch samples of the OTA loop and the injection sweep, outside CI |
| make blocks | the benches that have no row (comparator, a short d_cosim check of the sequencer) |
| make loop, make gmid | the loop coefficients and the gm/ID tables that the sizes come from |

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen and KLayout with the sky130A PDK, Python 3 with NumPy, gdstk and pytest, and `signoff`, the sign-off command that judges the benches against the locked rows. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## CPU time

CPU_TEXT

## Layout

![arlem_frontend as drawn by layout/frontend.py](doc/layout.png)

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside it |
| layout/ | the gdstk script that draws arlem_frontend from the kit's Magic device generators |
| rtl/, tb/, mk/ | the slot sequencer, its d_cosim wrapper, its self-checking bench and the make rules |
| benches/ | ngspice decks, one per bench |
| arlem/ | Python: gm/ID tables, loop design, bitstream mean, charge fit, windowed FFT, summaries |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | the design review, the DAC gain error, crossing runs and one note per design failure met |
| tests/ | pytest for the measurement code, planted faults |
