# Simulation cost

The figures below were measured on this machine with one thread per ngspice run. They are the measurements behind the CPU table of the README and the settings of the loop decks, and they are of the circuit before the sequencer took BIT in one flop unless said otherwise.

## After the sequencer change

A whole modulator run of 280 periods took 295 to 305 CPU-seconds at each corner at the default tolerance (`signoff sim signoff/arlem.toml modulator --corner CORNER --samples 0 --out build/work/lead/mod2_CORNER`, with up to four other simulations beside it), about 1.1 CPU-s a period, and the same at reltol 3e-5 2.75 to 2.95 CPU-s a period (design failure note on the comparator's output flipping after the sample). The figures of the earlier runs below, 19 to 30 minutes a run, were taken with eight simulations on the eight cores. A sine record at ff_hot at the default tolerance, started beside other simulations, printed 3.1 CPU-s a period over its first 100 periods, against 1.18 for a short record at tt on a similar load (build/work/lead/sine_short), and was stopped.

## CI runs before the sequencer change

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

## Modulator run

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

## Model bench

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
