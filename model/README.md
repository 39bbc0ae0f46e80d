# Real-number model

arlem_model.sv is a real-number SystemVerilog model of the whole loop. It carries the records that are too long for transistors: 65536 periods at -6 dBFS for model_sndr, and the SNDR against input level. Its parameters are fitted at the corner being judged from block runs of the extracted arlem_frontend with arlem_bias, arlem_gmc and arlem_comparator from their schematics. The bench `model` (a command bench, `python3 -m arlem.model sndr`) makes those runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits them with arlem/fit.py, builds the model with Verilator and runs it. Nothing is shared between benches or corners. The model also runs in Icarus Verilog 13 as it stands.

## Equations

Time advances in steps h of Ts/128 or less from each strobe. x1, vg and y are differential voltages.

| block | equation per step |
|---|---|
| input | u = dc + A sin(2 pi f t + phase) + n, with n white, held for a period, of sigma from the noise bench's input_uvrms |
| summing node | drive = (kin u + kin2 w^2 + kin3 w^3 + x1 (kin_x1x1 x1 w + kin2_x1 w^2) + err(x1)) h + dac, vg += beta (drive - dx1), w = u held within +-input_span |
| ota | dx1 = slew tanh(gbw vg / slew) h |
| dac | dac = sum over packets of share(h) (s (charge + charge_square w^2 + charge_x1 x1 w + sym(x1) + push(s x1)) + asym(x1)) / 4, s = +1 for a low bit and -1 for a high one, push(z) = push4 z^4 + push5 z^5 |
| gm-C | g = knee tanh(x1 / knee), zero += (g - zero)(1 - exp(-h/tzero)), vc2 += (w2 g - leak y) h, y = vc2 + rz zero, clipped to +-ylimit |
| comparator | at each strobe, bit = 1 when y > threshold |

The packet of slot 0 starts Ts/4 after the strobe, one half-slot after the sequencer takes the bit, and lasts 3Ts/8, so that its window ends as the packet of slot 2 starts. A packet of slot k from 1 to 3 starts (2k+1) Ts/8 after the strobe and lasts Ts/4. Each decays with tau, the packet time constant (15 ns, the design value). share(h) is the part of its charge that falls in the step, and the last packet of a period runs on past the next strobe. err, sym and asym are cubic polynomials in x1, held at their value at the edge of the fitted span of x1 (about +-0.55 V, the loop's own reach) beyond it, and so is push. A packet drives x1 in the direction of s, so s x1 > 0 means that it drives the lower OTA output further toward ground, and push is the charge that the packet gains or loses against s x1 beyond what the cubics hold. Each packet takes its own bit, so the last packet of a period keeps the sign of its period after the strobe. The input's square and cube and the terms that cross it with x1 or the bit are held in the same way at the edge of the dump runs' inputs (input_span, 0.7 V), so only kin u carries an input beyond it, near full scale. The gm-C's curve is a tanh with the fitted cubic term, so it saturates instead of folding back outside the fitted +-0.4 V, and its output clips at the measured swing. Both matter after reset, when x1 reaches 1.1 V and y its swing before the first strobe. The summing-node equation conserves charge: what x1 has not yet taken sits on the virtual ground, and beta is C1 over the node's whole capacitance.

## Fit

| parameter | block run | how |
|---|---|---|
| kin, kin2, kin3, charge, sym, asym, push4, push5, charge_square, charge_x1, kin_x1x1, kin2_x1 | fit_frontend.sp: one period of dumps with a fixed bit, at zero input from x1 held at -0.6, -0.4, -0.2, 0, +0.2 and +0.35 V for a low bit and at the same levels of opposite sign for a high bit, from eight inputs of -0.7 to +0.7 V in steps of 0.175 V at zero x1, and from inputs of -0.7, -0.35, +0.35 and +0.7 V at x1 held at -0.3 and +0.3 V, the bit alternating along the inputs | least squares of the window's change of x1 against the input and its square and cube, the bit, the middle of x1 over the window, s x1^4 and x1^5, and the products s w^2, s x1 w, x1^2 w and x1 w^2 |
| err | the same deck with no dump, x1 held at -0.6 to +0.6 V | cubic of x1's drift against x1 |
| gbw, beta, slew | the same deck, current steps of 0.5 and 20 uA into the virtual ground after the last charge edge | gbw from x1's ramp over the virtual ground's step, beta from x1's lag behind the ramp, slew from the 20 uA ramp |
| w2, knee, rz, tzero | fit_gmc.sp, driven from ideal x1 sources and loaded by the comparator: x1 levels of +-0.05, +-0.2 and +-0.4 V | ramp 100 to 190 ns after each edge for w2 and the cubic term (knee = sqrt(-1 / (3 cubic))), jump at the edge, and its settling 10 ns after it |
| ylimit | fit_gmc.sp: x1 held at 0.4 V for 5 us | y after 4 and 5 us, which must agree within 3 %, taken as the swing both ways |
| leak | benches/gmc_loop.sp, dc_gain_db | w2 over the gm-C's dc gain |
| threshold | fit_comparator.sp: input ramped from -4 to +4 mV over 64 strobes through 10 kOhm and 2.5 pF, output loaded by the sequencer's input cell, reltol 1e-6 | the step that best splits the bits into low below it and high above it, the first four strobes left out as the latch's power-up |
| sigma | benches/noise.sp, input_uvrms | input_uvrms times sqrt(fs / (2 x 10 kHz)) |

The open-loop injection sweep moves x1 along with its input. The dump runs therefore hold x1 and the input apart, and the fit takes an error that depends on x1 against x1 and one that depends on the input against the input, so the closed loop gets no input-correlated error that the circuit does not have and keeps the one it has. The input's own error is a square and a cube of the input, which the loop does not shape, so they appear in the output as they are. The fit needs dump runs at six inputs or more (nine with zero), two more than a cubic's coefficients, and fails when the runs do not separate input, state and bit.

The input's gain also moves with x1 and with the bit. The fit takes the four odd third-order terms that cross the input with them: the bit times the input's square (charge_square), the bit times x1 times the input (charge_x1), x1 squared times the input (kin_x1x1) and x1 times the input's square (kin2_x1). From zero x1 the middle of x1 over the window follows the bit and the input, so the input sweep alone cannot tell these terms apart. The runs from x1 held at +-0.3 V do, and the fit fails unless it has dump runs with an input from x1 held both ways, at two input sizes and with both bits. The terms with the bit are added to the charge of each packet, and those with x1 alone to the input's rate. Even terms that cross the input with x1 or the bit (x1 w, s w) come only from mismatch between the halves and are not fitted. Full scale at the corner is charge / (kin Ts).

The comparator deck reads the latch's output low below the step and high above it, the loop's sense: Q is high when INP > INN, and the transistor modulator's first strobe gives a high bit for y = +1.32 V at tt. fit_comparator_wrong_strobes counts the strobes that disagree with the step, 0 at tt, ss_cold and ff_hot with the mended comparator (threshold 0 mV at each, to the ramp's 0.125 mV step), and about half of them for a comparator of the opposite sense. The deck runs at reltol 1e-6. At the default tolerance the transient's step error decided the old comparator's strobes near zero, which read it high below the step (design failure note on the comparator's wrong sign at small inputs). An offset of a few mV would in any case be shaped by both integrators.

The bench prints the fitted parameters in the circuit's terms: C1, the OTA's transconductance, slew current and loop bandwidth (beta gbw / 2 pi), the gm-C's zero time (rz / w2), the comparator's threshold, the input noise and the dump fit's residual. The input's terms are printed against kin, and as the harmonics that they alone give at half of full scale (amplitude A), the tone of benches/sine.sp:

| figure | meaning |
|---|---|
| fit_kin2_per_v, fit_kin3_per_v2 | kin2 / kin and kin3 / kin |
| fit_charge_square_per_v2, fit_charge_x1_per_v2 | charge_square / charge and charge_x1 / charge |
| fit_kin_x1x1_per_v2, fit_kin2_x1_per_v2 | kin_x1x1 / kin and kin2_x1 / kin |
| fit_input_hd2_dbc | 20 log10(abs(kin2 / kin) A / 2) |
| fit_input_hd3_dbc | 20 log10(abs(kin3 / kin) A^2 / 4) |
| fit_input_hd3_with_bit_dbc | 20 log10(abs(kin3 / kin - charge_square / charge) A^2 / 4) |
| fit_dump_residual_uv | rms of the dump runs' residual, x1 in uV, with every term |
| fit_dump_residual_without_NAME_uv | the same solve with the cross term NAME left out |
| fit_dump_residual_uncrossed_uv | the same solve with no cross term |
| fit_dump_residual_linear_uv | the same solve with kin alone and no cross term |
| fit_dump_residual_without_push_uv | the same solve with every cross term and no push |
| fit_push4_v, fit_push5_v | push4 and push5 |

In the loop the bit's mean is -u / full scale, so the bit times the input's square acts as a cube of -charge_square / charge against kin, and fit_input_hd3_with_bit_dbc adds it to the input's own cube. x1's share of the cross terms has no such closed form, and the model run gives their effect. Each dump window reads x1 from 185 ns after the input's step, once the OTA has caught up with it, because the closed loop never steps its input and a window read earlier fits part of the step response as an input term (design failure note on the model fit read behind the input step). A residual that falls by much when a term is added shows that the runs carry it. One that stays large with every term carries something else that the model lacks. Without push, most of what remains follows the bit times a fourth power of x1, a W-shape against x1 that the cubic sym and asym cannot follow. It is largest at ff_hot, where the OTA's output common mode is lowest and each packet that drives the lower output toward ground loses more charge the further it drives it (design failure note on the packet charge against the OTA's low output at ff_hot). The circuit is symmetric, so a packet's loss is a function of s x1 alone, and its bit times that function splits into even powers of x1 times s and odd powers of x1 alone. push4 and push5 carry the next even and odd power. The state sweep drives x1 outward from 0.35 V at most, so that every window stays within the +-0.6 V that the loop reaches. A sweep from x1 held at +-0.6 V took x1 to +-0.85 V, where the loss at ff_hot rises much faster than anywhere the loop goes, and powers fitted there do not hold over the loop's range. fit_ota_slew_share is the 20 uA step's ramp over the ramp that a linear OTA would give, below one when the OTA slews. Near one, the slew is only a lower bound.

## Benches

| bench | what it prints |
|---|---|
| model | sndr_db at -6 dBFS of the corner's full scale (tone of 9 cycles in 8192 periods), 65536 periods after 1024 of settling, over eight noise seeds, from the mean of their noise powers, with sndr_spread_db, sndr_lowest_db and sndr_no_noise_db |
| model_agreement | the model and the transistor modulator at +0.4 V from the same state at the first strobe after reset, the mean of the same 256 periods, mean_difference_pct |
| model_curve | SNDR against input level, -80 to 0 dBFS, four seeds each, and the spectrum at -6 dBFS, for the datasheet (outside CI) |
| model_sine | the conditions of benches/sine.sp: half of full scale, a tone of sine_cycles in sine_periods after sine_settle periods (9, 8192 and 256, set with -D), its phase from the start of settling, no noise, one record, read as arlem.sine reads the transistor run: sndr_db, hd2_dbc, hd3_dbc, and the same record without the cross terms (sndr_uncrossed_db, hd3_uncrossed_dbc) and with kin alone (sndr_linear_input_db, hd3_linear_input_dbc) (outside CI) |

A record stuck at one level carries no tone, so it is counted in sndr_stuck_seeds and left out of the mean.
