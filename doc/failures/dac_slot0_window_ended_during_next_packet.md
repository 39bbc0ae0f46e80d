# Slot-0 unit's dump window ended while the next packet settled

The slot sequencer takes BIT in one flop on the falling edge that starts h1, and that flop sets the polarity of every dump. Unit 0 can then no longer dump from that same edge. In the first cut of that change it dumped for two half-slots from the rising edge that starts h2, so its window ended at h4, one half-slot after unit 1's packet had started at h3. The loop's gain error at ss_cold rose from 1.33 % to 1.84 %.

## Cause

A unit keeps the charge that the virtual ground holds when its dump switches open. In the earlier schedule every window ended on the edge where the next packet starts, after 7.5 time constants of its own packet, so the virtual ground had settled. With unit 0's window ending at h4, unit 1's packet was 48.8 ns old, about 3.75 time constants at tt and fewer at ss_cold, and its part of the virtual-ground excursion stayed on unit 0. The injection bench read the residue on unit 0 at the end of its window as 2.48 % of its charge at ss_cold, against 1.10 % before, and each period's charge fell by 0.50 %.

## Fix

Unit 0 (every unit in SINGLE mode) dumps for three half-slots, from the rising edge that starts h2 to the falling edge that starts h5, where unit 2's packet starts, and charges from h6 to the end of h0. Each window begins on a rising-edge flop and ends when a falling-edge flop rises, half a slot before the first one falls, so the output does not glitch. The window decks (benches/injection.sp, model/fit_frontend.sp, mk/input_hd3.sp and mk/injection_settle.sp), the model and the loop design follow the same schedule.

## Runs

Extracted arlem_frontend, with the bias, gm-C stage and comparator from their schematics. The modulator runs are `signoff sim signoff/arlem.toml modulator --corner CORNER --samples 0` and the injection runs `signoff sim signoff/arlem.toml injection --corner ss_cold`, with the run folders below. The earlier schedule's injection run was made in an export of the project before the sequencer change, under build/work/lead/old, and its modulator figures are those of the README's trtol 3 runs of that circuit.

| schedule | unit 0 residue, ss_cold | step of x1 in one period at zero input, ss_cold | gain error tt / ss_cold / ff_hot | mean error tt / ss_cold / ff_hot | run folders |
|---|---|---|---|---|---|
| earlier, BIT taken by every dump flop | 1.10 % | 0.25836 V | 0.85 / 1.33 / 0.57 % | | build/work/lead/old/build/inj_ss_cold |
| unit 0 for two half-slots from h2 | 2.48 % | 0.25708 V | 1.04 / 1.84 / 0.64 % | 0.60 / 1.02 / 0.67 % FS | build/work/lead/inj_ss_cold, build/work/lead/mod_CORNER |
| unit 0 for three half-slots from h2 | 1.02 % | 0.25889 V | 0.82 / 1.04 / 0.57 % | 0.60 / 0.24 / 0.67 % FS | build/work/lead/inj2_ss_cold, build/work/lead/mod2_CORNER |

The injection nonlinearity at ss_cold was 0.0025 %, 0.0042 % and 0.0025 % in the three schedules.
