# Comparator output flipping after the sequencer's sample

The comparator decides at the rising edge of STROBE and holds its decision on Q (net BIT) in its SR latch until the next strobe. The slot sequencer takes BIT one slot-clock half-period later, 48.8 ns after STROBE rises, and every packet of the period's DAC charge follows that bit. A decision must therefore be complete well before the sample, and the comparator's budget is 30 ns.

## What was seen

A transistor sine record at ff_hot (benches/sine.sp, 5 cycles in 4096 periods after 256 of settling, `make sine-corner SINE_CORNER=ff_hot SINE_PERIODS=4096 SINE_CYCLES=5`) read 34.6 dB. The run was made for the review of the design and is given here as read. In two periods, with y at +1.4 and +3.4 mV at the strobe, Q flipped about 50 ns after the strobe, after the sequencer had sampled BIT. The bit that the bench recorded was then the opposite of the one the DAC used, and each such period is an unshaped error in the output. A short comparator deck at ff_hot with the loop's falling input, run in the same review, decided +3.4 mV low and flipped Q 72 ns late at +0.2 mV at the default tolerance, and never did either at reltol 1e-6.

## Cause

The cause is the simulation, not the circuit. At the kit's default tolerance (reltol 1e-3) the step control integrates the latch's regeneration with an error larger than the input it decides, as described in the design failure note on the comparator's wrong sign at small inputs. A latch whose O nodes have not been driven apart can also sit unresolved in the numerical solution for tens of ns, until a step cut at a later event tips it. In the replay below, the late edges at the default tolerance come 31 to 49.4 ns after the strobe, and more than half of them 45 to 49.4 ns after it, where the slot clock falls and the sequencer's output bridges switch.

The loop decks (benches/modulator.sp and benches/sine.sp) run at the default tolerance with KLU, `set xtrtol=3` and a 2 ns step limit, and the sequencer in d_cosim. A short deck without these settings cannot tell which tolerance suffices for the loop, so the study replays the loop's own y into the comparator under exactly these settings.

## Fix

- **Sequencer.** BIT is taken by exactly one flop, at the slot-clock falling edge 48.8 ns after STROBE rises. That flop drives the new output DOUT and sets the polarity of every dump, and the slot-0 packet starts one slot (97.7 ns) after the strobe and lasts three half-slots, the others start at 146.5, 244.1 and 341.8 ns. A late flip of BIT can no longer split the output from the DAC, but it still changes the loop's decision against the one reltol 1e-6 gives.
- **Loop tolerance.** The sine deck (benches/sine.sp), whose record is read bit by bit, runs at reltol 3e-5. It is the loosest tolerance of the replay at which every strobe outside the band decides as at reltol 1e-6 and with the sign of y, Q mid-period agrees with DOUT, and no Q edge comes later than 30 ns, in every case file and at every corner run. The modulator bench keeps the default tolerance. Its rows are means over 256 periods, DOUT now is the bit the DAC used, and a decision that the step control sets near zero is shaped by the loop like any other. Its whole runs at 3e-5 (below) move the corrected mean by at most 0.017 % FS. The plain mean moves by two bits at ff_hot, because two runs diverge after their first differing strobe, and one bit is 0.78 % FS, so a plain mean judges no tolerance. That choice keeps the CI's cost as it was. The acceptance of 3e-5 inside a whole ff_hot sine record has not been run.

## Replay

benches/comparator_replay.sp drives the comparator through 10 kOhm and 2.5 pF per side, as benches/comparator.sp does, and strobes it from the sequencer in d_cosim with its bridges, the modulator bench's clocks and reset, and the clock receivers of the core. Q carries the loop's 10 fF wire and the sequencer's input bridge. The solver settings are those of the loop decks, and the tolerance is set by `--at reltol_loop=R`. Each period replays one case of tests/cases/comparator_replay, made by generate.py there from a modulator run at ff_hot (benches/modulator.sp with v(strobe), v(xa.x2p) and v(xa.x2n) written by wrdata, run folder build/work/tolerance/mod_ff_hot), made while the slot-0 unit still dumped for two half-slots, whose window end lies outside the replayed 150 ns. The 210 cases are:

| cases | y |
|---|---|
| 150 | y from 50 ns before to 150 ns after the ten strobes of the record with the smallest \|y\|, as recorded and shifted to +-0.2, 0.5, 1, 2, 3.5, 5 and 10 mV at the strobe |
| 36 | held at +-0.2 to +-3.4 mV until the strobe, then ramped towards and through zero at 0.3, 0.6 and 1 mV/ns |
| 24 | held the same way, then ramped at 0.3 and 1 mV/ns from the start of the slot-0 packet |

The recorded y carries the loop comparator's own kickback for a few ns after each strobe, which the bench's comparator adds again. That stretch is bridged by a straight line, and y is smoothed over 4 ns, which also removes a ripple of 4 ns period that the record's 2 ns steps leave in it. The source ahead of each RC is y + RC dy/dt, so the comparator's inputs follow y.

The strobe lands up to about 1 ns from its nominal time, because the sequencer runs at the 1 ns precision of Icarus, and y moves by about 1 mV/ns near its zero crossings. Each strobe is therefore judged on y as read at its own strobe. A strobe counts as outside the band when y is beyond 0.5 mV on one side both at the strobe and 2 ns later, in the run and in the run at reltol 1e-6. Judged at the strobe instant alone, reltol 1e-6 itself decides 2 strobes at tt and 13 at ss_cold against the sign of y, all of them with y crossing zero during the decision.

`make comparator-replay CORNER=ff_hot` runs the bench at reltol 1e-3, 3e-4, 1e-4, 3e-5, 1e-5 and 1e-6 and prints the table below through arlem.replay. The runs of this note were made with REPLAY_DIR=build/work/tolerance/replay (run folders build/work/tolerance/replay/CORNER/reltol_R).

| ff_hot, 210 strobes | 1e-3 | 3e-4 | 1e-4 | 3e-5 | 1e-5 | 1e-6 |
|---|---|---|---|---|---|---|
| strobes outside the band | 129 | 130 | 130 | 130 | 130 | 130 |
| of them decided otherwise than at 1e-6 | 31 | 12 | 0 | 0 | 0 | |
| of them decided against the sign of y | 31 | 12 | 0 | 0 | 0 | 0 |
| inside the band, decided otherwise than at 1e-6 | 44 | 50 | 12 | 6 | 7 | |
| Q mid-period not equal to DOUT | 6 | 0 | 0 | 0 | 0 | 0 |
| Q edges later than 30 ns | 21 | 0 | 0 | 0 | 0 | 0 |
| latest Q edge (ns) | 49.4 | 3.6 | 2.1 | 1.9 | 2.0 | 1.9 |
| CPU-s of the replay | 27.0 | 28.8 | 38.9 | 54.3 | 53.9 | 93.2 |

| other replays: outside the band decided otherwise, Q edges later than 30 ns (latest) | 1e-3 | 3e-4 | 1e-4 | 3e-5 | 1e-5 |
|---|---|---|---|---|---|
| tt | 39, 2 (34.3 ns) | 13, 0 | 0, 0 (6.2 ns) | 0, 0 | 0, 0 |
| ss_cold | 38, 0 | 5, 0 | 0, 0 | 0, 0 | 0, 0 |
| ff_hot, the next ten strobes of the record (generate.py --rank 10, build/work/tolerance/rank10) | 30, 30 (49.4 ns) | 10, 0 | 0, 0 | 0, 0 | 0, 0 |
| ff_hot, the study's first case file (build/work/tolerance/first0) | 11, 16 (49.0 ns) | 4, 1 (35.5 ns) | 0, 1 (47.8 ns) | 0, 0 | 0, 0 |

The first case file held 126 cases from the six strobes with the smallest \|y\|, on a 0.25 ns grid and without the ramps at the packet. In it, a strobe at -0.40 mV, inside the band, that reltol 1e-6 decides high with no edge is flipped low 47.8 ns after the strobe at 1e-4, just before the sample, which is the failure seen in the sine record. The committed case file alone would name 1e-4, so 1e-4 passes by chance of where the strobes fall and is not used. At ss_cold the latest Q edge is 5.7 to 7.7 ns at every tolerance, including 1e-6, because the slow corner's latch takes that long at inputs under 1 mV.

## Cost in the loop

The modulator deck was cut to 20 us of simulated time and paused at 4 us to print ngspice's transient time (`rusage trantime`), so the 41 periods between the two reads give the cost of a period after the reset (run folders build/work/tolerance/cost_default_ff_hot, cost_1e-4_ff_hot and cost_3e-5_ff_hot, one after another on a machine shared with other simulations).

| ff_hot, periods 11 to 51 | default | 1e-4 | 3e-5 |
|---|---|---|---|
| CPU-s a period | 1.17 | 2.39 | 2.82 |
| accepted and rejected time points, whole 20 us | 21138, 2419 | 35241, 7974 | 47710, 11860 |

The modulator bench was also run whole at each corner, at the default tolerance and with `.option reltol=3e-5` (run folders build/work/tolerance/full/modulator_default_CORNER and modulator_chosen_CORNER, two at a time on the same shared machine). CPU time is that of /usr/bin/time for the whole run of 280 periods.

| corner | reltol | ones in 256 | mean_error_pct | mean_corrected_error_pct | gain_error_pct | supply_uw | CPU-s a period |
|---|---|---|---|---|---|---|---|
| tt | default | 102 | 0.596 | 0.320 | 0.815 | 158.11 | 1.23 |
| tt | 3e-5 | 102 | 0.596 | 0.317 | 0.809 | 158.06 | 2.95 |
| ss_cold | default | 82 | 0.240 | 0.331 | 1.040 | 71.95 | 1.20 |
| ss_cold | 3e-5 | 82 | 0.240 | 0.331 | 1.043 | 71.93 | 2.89 |
| ff_hot | default | 130 | 0.672 | 0.288 | 0.575 | 261.52 | 1.16 |
| ff_hot | 3e-5 | 128 | 0.109 | 0.271 | 0.541 | 261.35 | 2.75 |

The plain mean moves by two bits (0.56 % FS) at ff_hot, more than 0.1 % FS, and not at all at tt and ss_cold. The corrected mean, which takes out the first integrator's change over the window, moves by at most 0.017 % FS and the gain error by at most 0.034 points. Both runs at every corner have DOUT agreeing with the DAC's charge and with BIT in every period, and BIT's last edge at most 5.5 ns after the strobe.

By the modulator deck's cost a sine record of 4352 periods (5 cycles in 4096 after 256 of settling) would take about 3.3 to 3.6 CPU-hours at reltol 3e-5. The sine deck itself costs more at ff_hot. Its first 100 periods took 7.75 CPU-s each at 3e-5 and 3.2 at the default on an idle machine (`make sine-corner SINE_CORNER=ff_hot SINE_PERIODS=4096 SINE_CYCLES=5 SINE_LIMIT_MIN=1 SINE_DIR=build/work/lead/sine_budget`, stopped by its budget watch), so a record at 3e-5 is projected at 562 CPU-minutes. Why the sine deck costs more than the modulator deck at ff_hot is not known. A behavioural or pulse source for CLK_FS and a time step of 1 ns in place of one period gave the same 3.2 CPU-s at the default (run folders build/work/lead/sinevar/run_a, run_b and run_c), and whether the first periods, with a small input after the reset, stand for the whole record is not known.
