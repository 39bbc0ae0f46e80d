# Model without the input's cube at ss_cold

The transistor modulator at ss_cold, run with a -6 dBFS sine of 5 cycles in 4096 periods after 256 periods of settling (benches/sine.sp), read a third harmonic of -74.5 dBc and 71.6 dB SNDR without noise. The real-number model fitted at the same corner read 80.4 dB on the same tone and record, and 83.1 dB in model_sndr without noise.

The fit let the input enter the first integrator only through the linear kin. The dump runs of model/fit_frontend.sp hold the input apart from x1, and at ss_cold they carry a cube of the input: the same least-squares solve with the input's square and cube added takes the residual from 29.4 to 12.1 uV rms, and the fitted cube of 1.6e-3 per V^2 of kin alone gives a third harmonic of -76.3 dBc at half of full scale. The loop does not shape an error that enters with the input, so the harmonic reaches the output as it is.

The fit now solves for kin2 and kin3 beside kin, the model's summing node takes kin u + kin2 u^2 + kin3 u^3, and the dump deck has eight input levels instead of four, so that the cube is fitted with two levels to spare. A quartic and a quintic term leave the residual at 12.1 uV, so the cube is the term that the runs support. The run that shows it is `signoff sim signoff/arlem.toml model --corner ss_cold --out build/work/model/model_ss_cold` (model, fitted from the extracted core), and the model on the transistor run's conditions is the bench model_sine.
