# Model OTA lag read across the DAC's charge edges

The first fit of the model's OTA stepped a current into the virtual ground at 100 ns and read the lag of the virtual ground's response by integrating it to 350 ns. The DAC's charge switches open at 51, 149, 246 and 344 ns even with no dump, and each edge kicks the virtual ground by about 0.6 mV. The integral took those kicks for settling and gave a time constant of 45 ns, where the loop's own crossing (16.4 MHz at tt) allows about 10 ns. With it the model read 79.3 dB without noise at tt, 4 dB under the transistor run, and a run with the OTA made ideal showed that the lag alone cost those 4 dB.

The step now starts at 400 ns, after the last charge edge, and beta is taken from charge balance instead of a time constant: the charge that x1 has not yet taken at 200 ns sits on the summing node, so beta is the virtual ground's step over x1's lag behind its ramp. The fit gives a 16 ns time constant and the model reads 83.6 dB without noise at tt.

A bias slip that starves the OTA (the mirror's output devices at L = 16 um) was tried first as the planted model fault. The starved OTA's output follows the virtual ground through C1 for more than 120 ns after a step, which the model's OTA (an ideal output) cannot represent, and the fit of that time stopped the bench with a feedback factor above one. A stopped bench is no catch, so the planted fault is a dropped digit in the gm-C's zero resistors, which the fit carries straight into rz.
