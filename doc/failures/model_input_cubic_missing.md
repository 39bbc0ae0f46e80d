# Model without the input's cube at ss_cold

A transistor run of benches/sine.sp at ss_cold, with a -6 dBFS sine of 5 cycles in 4096 periods after 256 periods of settling, read a third harmonic of -74.5 dBc and 71.6 dB SNDR without noise. The real-number model fitted at the same corner read 83.1 dB in model_sndr without noise, and 83.2 dB with a third harmonic of -82.8 dBc on the transistor run's tone and record.

The fit let the input enter the first integrator only through the linear kin. The dump runs of the model's frontend fit deck hold the input apart from x1, and at ss_cold they carry a cube of the input. The same least-squares solve with the input's square and cube added takes the residual from 29.4 to 12.1 uV rms, and the fitted cube of 1.6e-3 per V^2 of kin alone gives a third harmonic of -76.3 dBc at half of full scale. The loop does not shape an error that enters with the input, so the harmonic reaches the output as it is.

The fit now solves for kin2 and kin3 beside kin, the model's summing node takes kin u + kin2 u^2 + kin3 u^3, and the dump deck has eight input levels instead of four, so that the cube is fitted with two levels to spare. A quartic and a quintic term leave the residual at 12.1 uV, so the cube is the term that the runs support. On the transistor run's tone and record the model now reads 76.1 dB with a third harmonic of -76.2 dBc.

| run | what it shows | source |
|---|---|---|
| `signoff sim signoff/arlem.toml model --corner ss_cold --out build/work/model/model_ss_cold` | fitted terms and residuals, model_sndr 75.1 dB, 76.0 dB without noise | model fitted from the extracted core |
| `signoff sim signoff/arlem.toml model_sine --corner ss_cold -D sine_periods=4096 -D sine_cycles=5 --out build/work/model/sine_ss_cold_4096` | 76.1 dB and -76.2 dBc with the square and cube, 83.2 dB and -82.8 dBc without | model fitted from the extracted core |
