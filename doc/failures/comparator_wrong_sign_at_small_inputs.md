# Comparator deciding the wrong sign at small inputs

## What was seen

The comparator (a PMOS-input StrongARM with a NOR SR latch on its O nodes) was run as in model/fit_comparator.sp: strobed every 390.625 ns, Q read 98 ns after each strobe and loaded by the sequencer's input cell, each level of a staircase held for four strobes from an ideal source (1 Ohm and 2.5 pF). At tt and ff_hot Q was high at -4 and -1 mV and low at +1 and +4 mV, four strobes of four, against the cell's contract (Q high when INP > INN). At ff_hot the same held at +-10 mV. At +-50 and +-300 mV every corner decided the right way, and at ss_cold the +-1 mV strobes changed from strobe to strobe. The model's fit deck read the latch high below its step, with 5, 21 and 1 of 60 strobes against their input at tt, ss_cold and ff_hot (signoff/pending, comparator_ramp_decisions).

A waveform at tt with -4 mV, with Q high from the strobe before: 0.6 ns after the clock edge the X nodes were at 1.05 V with XP ahead of XN, as the input asks, and OP led ON by 9 mV; 0.2 ns later ON led by 57 mV and won. Two causes were suspected: (a) a first phase so short that the 2/0.15 tail takes both X nodes to the rail before the input pair has any gain, and (b) the SR latch's gates on the O nodes, whose drains sit at Q or QB, so the previous decision reaches back into the O nodes.

## Cause

Mostly the simulation, not the circuit. The transient's default step control (reltol 1e-3, steps up to 0.5 to 2 ns) integrates the decision with an error larger than the differential it decides. Each node is held to about reltol times its 1 to 1.8 V swing per step, which is a few mV. The old comparator's O nodes split within 0.3 ns of the strobe, and they started regenerating only about 1 mV apart for a 1 mV input. In a scratch run of the -4 mV case (w_orig_tt), the solver took steps of 60, 124 and 142 ps through the decision. At 257 ps OP led by 30 mV, the right way, and one 124 ps step later ON led by 285 mV. The latch then amplified that step's error. With the tolerance tightened (reltol 1e-5 or 1e-6) or the step limited to 10 ps, the same circuit decides every level of 1 mV and more correctly at every corner, and tt and ss_cold decide +-0.1 mV correctly too. Gear integration does not help (18, 13 and 20 wrong at tt, ss_cold and ff_hot), so this is step accuracy and not trapezoidal ringing.

Suspect (a) holds as a property of the circuit, though on its own it gives no wrong decision. With the 2/0.15 tail (up to 176 uA at tt), the X nodes rise 1.4 V in 0.2 ns with the pair in triode. At a 1 mV input the O nodes start about 0.9 mV apart at tt, 3.5 mV at ss_cold and 0.1 to 1.3 mV at ff_hot. So the input gets almost no gain before the latch's own imbalance, noise and mismatch take over. This is also why the simulator's error could decide.

Suspect (b) is real but small. At reltol 1e-6 the old cell at ff_hot switches between +0.25 and +0.5 mV going up and between -0.1 and -0.25 mV going down, about 0.6 mV of hysteresis in favour of the previous decision. With ideal buffers between the O nodes and the latch, it switches between -0.1 and +0.1 mV both ways. At tt and ss_cold no hysteresis shows at 0.1 mV steps.

The mended cell still needs the tight tolerance. At the default tolerance, its bench gives 0, 0 and 17 wrong decisions at tt, ss_cold and ff_hot, and its fit deck 15, 0 and 5 strobes against the step. No size of a StrongARM puts a 1 mV decision out of reach of a few mV of step error, so every deck that reads decisions near zero must set the tolerance itself.

For scale: a behavioural loop (arlem.loopdesign) whose comparator has the wrong sign within +-1.4 %, +-3 % and +-7 % of y's peak loses about 0, 0 and 2 dB. That estimate comes from the review of the design and was not repeated for this note. At -6 dBFS, y's peak is about 0.72 V at tt, so +-1.4 % is about +-10 mV, the widest band the default tolerance was seen to corrupt. At tt the defect therefore hides in the SNDR, but not in a datasheet that claims the comparator's sign.

## Fix

- **Benches.** benches/comparator.sp and model/fit_comparator.sp set `.option reltol=1e-6`. The loop benches (modulator, sine, model_agreement) still run at the default tolerance with a 2 ns step limit. Their decisions within some mV of zero are decided by the step control, which the estimate above puts at about 0 dB.
- **Buffers and latch.** Each O node now drives one minimum inverter (NMOS 0.42/0.15, PMOS 0.84/0.15) and nothing else. Both inverters start high at every strobe, so both O nodes see the same load whatever the latch holds. The SR latch is two NAND gates of minimum devices, set by the inverted O nodes: Q = nand(ONB, QB), QB = nand(OPB, Q). The inverters' threshold, near mid-supply, stays above the 0.5 to 0.6 V that both O nodes reach together before they split, so the losing side's inverter never switches and Q does not glitch.
- **Tail.** The tail is now 0.42/1 instead of 2/0.15, at most 11, 6 and 17 uA at tt, ss_cold and ff_hot. The X nodes take 0.35 to 0.85 ns to reach 0.3 V with the pair saturated. At a 1 mV input the O nodes start 6.7, 12.0 and 4.1 mV apart at tt, ss_cold and ff_hot, against 0.9, 3.5 and 0.1 to 1.3 mV before.
- **Ports and sign.** The ports, the input pair, the cross-coupled devices and the reset devices are unchanged. Q is high when INP > INN, as cells/arlem.spice and the sequencer expect: the first strobe of the transistor modulator gives a high bit for positive y, and a high bit selects DUMPP.

| at 2.56 MHz, reltol 1e-6, new bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision time at 1 mV, old cell (ns) | 0.69 | 1.52 | 0.50 |
| decision time at 1 mV, mended cell (ns) | 2.49 | 4.81 | 1.63 |
| supply current, old cell (nA) | 147.3 | 101.2 | 324.0 |
| supply current, mended cell (nA) | 145.6 | 100.8 | 328.7 |
| offset and hysteresis, old cell (mV) | 0, 0 | 0, 0 | +0.31, 0.63 |
| offset and hysteresis, mended cell (mV) | 0, 0 | 0, 0 | 0, 0 |

The supply current is the comparator's alone, with the load inverter on its own supply. In the mended cell at ff_hot, about half of it is the tail's charge (51 fC a strobe). The rest is the clock inverter (81 nA) and the buffers (75 nA), which conduct while the O nodes rise. Leakage between strobes is under 10 nA. The old cell's figures come from the same bench run on a copy of the old cell.

Device mismatch is a separate matter, and larger. In five fixed-seed samples at tt (`--samples 5`), the mended cell's offset reads 2.5, 2.5, 2.5, 7 and 30 mV, so some levels of 1 to 10 mV are decided against their sign. The old cell reads 4.75, -7, -30, 2.5 and 30 mV, one sample with 4.5 mV of hysteresis (run folders build/work/comparator/bench_mismatch_tt and bench_mismatch_orig_tt). All five of the mended cell's offsets are positive, where the old cell's take both signs, but five samples are too few to tell whether part of that is systematic. The staircase only brackets these offsets. Both integrators ahead shape an offset of this size, and the rows judge the corners without mismatch.

The model bench at tt with the mended cell and the deck at reltol 1e-6 (build/work/comparator/model_tt) fits a threshold of 0 mV with no strobe against it. It reads 79.43 dB with noise and 84.64 dB without, against 79.4 and 84.4 dB before. The comparator's fit deck took 12 s of that run.

## Runs

Scratch decks are in build/work/comparator/scratch. stair.py is a staircase with an ideal source or any R and C, and one read per strobe. phase.py gives the first-phase gain and the decision time per strobe. bench.sh runs the new bench on any scratch cell at any tolerance. fitrun.py runs the fit deck composed as arlem/model.py composes it. orig.spice is the old cell, v_ideal_buf.spice the old cell with ideal buffers, v_weak_tail.spice the old cell with a 0.42/1 tail, and new.spice the mended cell.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| old cell, ideal source, default tolerance (orig_*), wrong of the 36 strobes at +-1 and +-4 mV | 35 | 14 | 8 |
| the same with +-10 mV added (d_orig_*): +-10 mV | right | right | right |
| the same, reltol 1e-5 (tol1_orig_tt), or 10 ps step (tol2_orig_tt), or both (tol3_orig_tt) | 0, 0, 0 | | |
| the same, reltol 1e-4, 1e-5, 1e-6 (r4_, r5_, r6_orig_*), with +-0.25 and +-0.1 mV levels | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 (+0.25 mV read low at 1e-6) |
| the same, gear (g_orig_*) | 18 | 13 | 20 |
| old cell with ideal buffers, default tolerance (v_ideal_buf_*) | 4 | 4 | 1 |
| old cell with a 0.42/1 tail, default tolerance (v_weak_tail_*) | 4 | 0 | 20 |
| old cell at ff_hot, reltol 1e-6, 0.1 mV steps: switching up, down (f6_orig_ff) | | | +0.25 to +0.5, -0.1 to -0.25 mV |
| the same with ideal buffers (f6_buf_ff) | | | -0.1 to +0.1 mV both ways |
| old cell, new bench, default tolerance (b_orig_r3_*): wrong_decisions, delay | 31, Q did not flip | 10, Q did not flip | 8, Q did not flip |
| old cell, new bench, reltol 1e-6 (b_orig_r6_*): wrong_decisions | 0 | 0 | 0 |
| mended cell, new bench, default tolerance (b_f1_r3_*): wrong_decisions | 0 | 0 | 17 |
| mended cell, new bench, reltol 1e-4, 1e-5, 1e-6 (b_f1_r4_, r5_, r6_*): wrong_decisions | 0 | 0 | 0 |
| old cell, fit deck as committed (fit_orig_head_*): strobes against a high-above step | 31 of 60, high below | 25, scattered | 31 of 60, high below |
| the same, strobes against the best step of either sense, as the old fit read them (CI: 5, 21, 1) | 3 | 24 | 1 |
| old cell, fit deck at reltol 1e-6 (fit_orig_tol_*): threshold, strobes against | -0.125 mV, 1 | 0 mV, 0 | +0.25 mV, 0 |
| mended cell, fit deck as committed (fit_new_head_*): strobes against | 15 | 0 | 5 |
| mended cell, fit deck at reltol 1e-6 (fit_new_*): threshold, strobes against | 0 mV, 0 | 0 mV, 0 | 0 mV, 0 |
| first phase at 1 mV, O nodes apart at their start, old and mended (ph_orig_*, ph_f1_*) | 0.9, 6.7 mV | 3.5, 12.0 mV | 0.1 to 1.3, 4.1 mV |

The new bench's runs on the mended cell through signoff are in build/work/comparator/bench_tt, bench_ss_cold and bench_ff_hot. ref20p_new_tt and ref20p_new_ff_hot repeat the bench at reltol 1e-6 with a 20 ps step limit. They read the same: 0 wrong decisions, offset and hysteresis 0, and 2.49 and 1.64 ns.
