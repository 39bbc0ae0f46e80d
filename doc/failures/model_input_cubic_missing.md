# Model without the input's cube at ss_cold

A transistor run of benches/sine.sp at ss_cold, with a -6 dBFS sine of 5 cycles in 4096 periods after 256 periods of settling, read a third harmonic of -74.5 dBc and 71.6 dB SNDR without noise. The real-number model fitted at the same corner read 83.1 dB in model_sndr without noise, and 83.2 dB with a third harmonic of -82.8 dBc on the transistor run's tone and record.

The fit let the input enter the first integrator only through the linear kin. The dump runs of the model's frontend fit deck hold the input apart from x1, and at ss_cold they carry a cube of the input. The same least-squares solve with the input's square and cube added takes the residual from 29.4 to 12.1 uV rms, and the fitted cube of 1.6e-3 per V^2 of kin alone gives a third harmonic of -76.3 dBc at half of full scale. The loop does not shape an error that enters with the input, so the harmonic reaches the output as it is.

The fit now solves for kin2 and kin3 beside kin, the model's summing node takes kin u + kin2 u^2 + kin3 u^3, and the dump deck has eight input levels instead of four, so that the cube is fitted with two levels to spare. A quartic and a quintic term leave the residual at 12.1 uV, so the cube is the term that the runs support. On the transistor run's tone and record the model then read 76.1 dB with a third harmonic of -76.2 dBc.

| run | what it shows | source |
|---|---|---|
| `signoff sim signoff/arlem.toml model --corner ss_cold --out build/work/model/model_ss_cold` | fitted terms and residuals, model_sndr 75.1 dB, 76.0 dB without noise | model fitted from the extracted core |
| `signoff sim signoff/arlem.toml model_sine --corner ss_cold -D sine_periods=4096 -D sine_cycles=5 --out build/work/model/sine_ss_cold_4096` | 76.1 dB and -76.2 dBc with the square and cube, 83.2 dB and -82.8 dBc without | model fitted from the extracted core |

## Terms that cross the input with x1 and the bit

With the square and cube the model still read about 4.5 dB more SNDR than the transistor run at ss_cold, and most of the dump fit's residual followed the bit times the input's square. The input sweep started from zero x1, where the middle of x1 over the window follows the bit and the input, so those runs could not tell that term from x1 times the input's square. Eight dump runs were added to the model's frontend fit deck, with inputs of -0.7, -0.35, +0.35 and +0.7 V from x1 held at -0.3 and +0.3 V and the bit alternating along the inputs. They showed that the input's gain moves with x1 squared and with the bit times x1 as well, and at ss_cold they raised the residual of the fit with the square and cube alone to 63.0 uV.

The fit now takes the four odd third-order terms that cross the input with x1 or the bit (charge_square, charge_x1, kin_x1x1 and kin2_x1 in the model's equations). At ss_cold the residual falls from 63.0 to 6.5 uV, and leaving out one term gives 10.8, 27.1, 51.9 and 8.8 uV in that order. At tt it falls from 37.3 to 17.8 uV, where most of the rest follows the bit times a fourth power of x1. On the transistor run's tone and record the model at ss_cold reads 74.9 dB with a third harmonic of -74.7 dBc, against 71.6 dB and -74.5 dBc from transistors, so the harmonic is now carried and about 3.3 dB of other in-band error is still missing from the model. The added runs cost about 150 CPU-seconds of the deck's 740 at ss_cold and 160 of 710 at tt.

| run | what it shows | source |
|---|---|---|
| `signoff sim signoff/arlem.toml model_sine --corner ss_cold -D sine_periods=4096 -D sine_cycles=5 --out build/work/model2/sine_ss_cold_4096` | fitted terms and residuals at ss_cold, 74.9 dB, -90.4 dBc HD2 and -74.7 dBc HD3 with the cross terms | model fitted from the extracted core |
| `signoff sim signoff/arlem.toml model_sine --corner tt -D sine_periods=4096 -D sine_cycles=5 --out build/work/model2/sine_tt_4096` | fitted terms and residuals at tt, 79.5 dB, -84.5 dBc HD2 and -82.3 dBc HD3 with the cross terms | model fitted from the extracted core |
| `signoff sim signoff/arlem.toml model --corner ss_cold --out build/work/model2/model_ss_cold` | model_sndr 76.5 dB over eight seeds (lowest 75.7 dB), 77.1 dB without noise | model fitted from the extracted core |
| `signoff sim signoff/arlem.toml model --corner tt --out build/work/model2/model_tt` | model_sndr 78.8 dB over eight seeds (lowest 77.7 dB), 81.1 dB without noise | model fitted from the extracted core |
