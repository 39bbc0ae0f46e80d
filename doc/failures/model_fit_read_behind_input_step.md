# Model fit read x1 behind the input's step

The dump runs of the model's frontend fit deck step the input from zero at 10 ns and read x1 over one period of packets. The first window was read from 60 ns to 600 ns, 45 ns after the step, while the OTA was still following it. The closed loop never steps its input, so what the OTA had not yet caught up at 60 ns entered the fitted input terms as if it were part of every period.

A copy of the deck with the dac idle and x1 printed from 9 to 700 ns (extracted frontend at ss_cold, build/work/lead/fitstep, ramp_deviation.txt) shows how long the step takes. Against a straight line fitted to x1 from 250 ns on, x1 at 60 ns is -1.41, +0.79, -0.85 and +0.24 mV off for inputs of +0.7, -0.7, +0.35 and -0.35 V, a part that is neither odd nor linear in the input. At 100 ns it is still -0.08 to +0.39 mV off, and at 195 ns within 0.02 mV for every input. The dump fit's residual at ss_cold is about 12 uV, so a step error of a few tenths of a mV was large enough to set the fitted square, cube and cross terms.

The packets now start at 200 ns, x1 is read from 195 ns to 700 ns (a window of 505 ns in arlem/fit.py), and the current steps for the OTA's speed start at 500 ns, again after the last charge edge. Each charge edge moves x1 by about -0.2 mV whatever the input, so those edges fall into the fitted rate error and not into the input terms. The runs are 100 ns longer.

| model at ss_cold, 5 cycles in 4096 periods, no noise | read at 60 ns | read at 195 ns |
|---|---|---|
| fitted cube of the input against kin | -2.1e-4 per V^2 | -4.1e-4 per V^2 |
| kin_x1x1, kin2_x1 against kin | 2.3e-3, -1.3e-3 per V^2 | -5.8e-4, -3.9e-4 per V^2 |
| dump fit's residual, and with a linear input alone | 11.5 uV, 19.4 uV | 11.5 uV, 16.8 uV |
| SNDR, HD3 | 83.5 dB, -83.4 dBc | 77.9 dB, -77.9 dBc |
| SNDR with the input linear | 85.0 dB | 83.9 dB |

Both columns come from `signoff sim signoff/arlem.toml model_sine --corner ss_cold -D sine_periods=4096 -D sine_cycles=5`, the first in a copy of the project before the change (run folder build/model_sine/ss_cold-4096 of that copy), the second with it (run folder build/work/lead/model_sine_ss_cold-4096). Both are fitted from the extracted frontend with the OTA's second stage at twice its current. Read from 195 ns, leaving out any one cross term now raises the residual by 0.1 to 0.6 uV, so the runs barely support those terms.
