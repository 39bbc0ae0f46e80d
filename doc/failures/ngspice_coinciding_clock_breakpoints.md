# Long transistor runs stopped at a shared clock corner

A transistor run of the whole modulator with a -6 dBFS sine stopped at 811.33 us, after 2077 periods, with "Timestep too small" and trouble at the sequencer's output bridge for CHARGE1. Reruns with reltol 1e-4, with the sine's phase shifted and with gear integration stopped at the same instant, at the bridges for CHARGE3 and STROBE or at the supply. The sine deck needs 3.4 ms.

The sequencer with its bridges, the two clock receivers and a minimum inverter on every output, driven by the modulator bench's clock sources with BIT held low, stops at the same 811.33 us at the bridge for CHARGE1 after 5.4 CPU-minutes. With a bit pattern on BIT it stops at 525.20 us instead. Both instants are corners of CLK_SLOT at which CLK_FS has a corner too (811.328125 us is a rising edge of both, 525.1953125 us a rising edge of CLK_SLOT and a falling edge of CLK_FS), and both come after 488.3 us (2^-11 s).

The cause is ngspice's breakpoint tolerance, not the time base of d_cosim. Each pulse source computes its next corner from the present time, its own period and its own delays, so two sources that share a corner round it to values a few units of the last place apart. This ngspice build (with XSPICE) merges breakpoints only when they lie within 10 delmin of each other, which is 2e-19 s at the 2 ns step limit. One unit of the last place of the time is 1.08e-19 s from 488.3 us on, so a shared corner can stay in the table as two breakpoints. On reaching the first one, the step is cut to a tenth of the distance to the next, which is below the resolution of the time, and the step falls under delmin.

| run (BIT held low unless noted) | stop |
|---|---|
| as the modulator bench | 811.33 us |
| BIT toggled every third period | 525.20 us |
| step limit 1 ns (tolerance 1e-19 s), BIT toggled | 245.51 us, just after 2^-12 s |
| sequencer built at 1 ps instead of 1 ns, BIT toggled | 525.20 us, the same step |
| CLK_FS written as a behavioural source | none up to 3.45 ms (23 CPU-minutes) |

The option minbreak, which should widen the tolerance, has no effect in this build, and a longer step limit would change the solution. CLK_FS is therefore written in the sine deck as a behavioural source of the same trapezoid, which sets no breakpoints. Every corner of CLK_FS is a corner of CLK_SLOT, so the solver still lands on each of them, and at 3.39 ms the two forms agree to 1e-14 V. The modulator bench stops after 109.5 us and is not affected, but any deck that runs past 488 us with both clocks must do the same.
