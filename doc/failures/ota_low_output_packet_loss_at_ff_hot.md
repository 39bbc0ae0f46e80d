# Packet charge against the OTA's low output at ff_hot

The model's dump fit of the first integrator left 43.3 uV rms of residual at ff_hot with every term, and 149.6 uV without its cross terms, several times what it leaves at tt and ss_cold. The residual of the state sweep was the bit times a W against x1: +95 uV from x1 held at +-0.3 V, -59 uV from zero and -10 uV from +-0.6 V, the sign following the bit. A cubic in x1 cannot follow it. The figures are from `signoff sim signoff/arlem.toml model --corner ff_hot --out build/work/ffhot/model_ff_hot`, extracted frontend, at the sequencer of commit 4704c11 and the state sweep from x1 held at -0.6 to +0.6 V.

## Cause

**A packet that drives the lower OTA output toward ground costs more charge, and at ff_hot it does so steeply.** At ff_hot the OTA's output common mode sits at 0.610 V (0.649 V at tt, 0.705 V at ss_cold), because the cmfb's pmos diode (XMPC3, w 1) no longer balances the error amplifier against a second stage that carries about 50 uA a side. A dump window from x1 = +0.6 V with a low bit takes the lower output from 0.31 V down to 0.21 V. There the second stage's gain falls, the virtual ground moves further under each packet, and the packet loses more of its charge through R1 and leaves more on Cu.

The packets settle within their windows at both corners, the virtual ground peaks at 55 to 58 mV, and the second-stage nmos never cuts off (at least 30 uA at ff_hot). What changes with x1 is the virtual ground's excursion. The table gives the integral of the differential virtual ground over the first half-slot of the slot-0 packet, low bit, zero input, from x1 held at each level (model/fit_frontend.sp with the OTA's currents probed, extracted frontend, run folder build/work/ffhot/decks).

| x1 held at | -0.6 V | -0.3 V | 0 | +0.3 V | +0.6 V |
|---|---|---|---|---|---|
| ff_hot (pV s) | 534 | 555 | 584 | 633 | 747 |
| tt (pV s) | 734 | 746 | 757 | 784 | 820 |

The excursion grows by 28 % from zero to +0.6 V at ff_hot and by 8 % at tt. The OTA's dc gain at the same outputs is about 400 at ff_hot and 790 at tt (virtual ground of 1.49 and 0.76 mV at x1 = 0.6 V with no dump).

Raising the output common mode confirms the cause. The fit deck at ff_hot with the OTA's VCM pin alone at 0.8 V (gm-C and input at 0.7 V, run folder build/work/ffhot/vcm) leaves 11.9 uV with every term and 51.9 uV without the cross terms, and the W of the state sweep falls from +-95 to +-31 uV.

## Fix in the model and its fit

The circuit is symmetric, so a packet's loss depends on s x1 alone, s = +1 for a low bit. Its bit times that loss splits into even powers of x1 times s and odd powers of x1 alone. The fit now carries the next two, s (push4 (s x1)^4 + push5 (s x1)^5), in arlem/fit.py and model/arlem_model.sv (model/README.md gives the equation). The state sweep of model/fit_frontend.sp now drives x1 outward from 0.35 V at most (low bit from -0.6, -0.4, -0.2, 0, +0.2 and +0.35 V, high bit from the same levels of opposite sign), so that no window leaves the +-0.6 V that the loop reaches. The sweep from x1 held at +-0.6 V took x1 to +-0.85 V, where the loss rises far faster than in the loop, and powers fitted there misled the fit over the loop's range.

| dump fit, extracted frontend | ff_hot | tt | ss_cold |
|---|---|---|---|
| with every term and push | 18.9 uV | 1.7 uV | 3.3 uV |
| without push | 45.9 uV | 4.5 uV | 3.9 uV |
| without cross terms | 143.4 uV | 28.4 uV | 10.2 uV |
| push4, push5 | -4.9e-3 V, -16.7e-3 V | -0.5e-3 V, -3.1e-3 V | 0.0e-3 V, -2.9e-3 V |

These come from `signoff sim signoff/arlem.toml model --corner CORNER --out build/work/ffhot/model_CORNER_final`, on the sequencer as it now stands in the project, whose slot-0 packet lasts 3 Ts/8. Both push terms are negative at ff_hot, so a packet that drives x1 outward loses charge, as the excursion table shows.

## Fix in the circuit (proposed)

A cmfb diode of w 0.8 in place of w 1 (XMPC3 in cells/arlem_ota.spice) makes each second-stage load 40 times the diode's current instead of 32, and raises the output common mode. The change was made on a copy of the extracted netlist only (run folder build/work/ffhot/cellcopy), and benches/ota_loop.sp and model/fit_frontend.sp were composed with it and each corner's header. cells/ and layout/ are unchanged.

| extracted frontend, copy with XMPC3 w 0.8 | as drawn | w 0.8 |
|---|---|---|
| output common mode, ff_hot / tt / ss_cold | 0.610 / 0.649 / 0.705 V | 0.659 / 0.687 / 0.731 V |
| ota_phase_margin, ff_hot / tt / ss_cold | 89.2 / 96.0 / 95.1 deg | 88.8 / 96.0 / 94.1 deg |
| ota_cm_phase_margin, ff_hot / tt / ss_cold | 71.3 / 74.4 / 70.5 deg | 69.3 / 73.6 / 64.3 deg |
| dump fit at ff_hot with every term, without cross terms | 43.3 uV, 149.6 uV | 26.4 uV, 81.4 uV |
| W of the state sweep at ff_hot | +-95 uV | +-63 uV |

The dump fit rows use the state sweep from x1 held at -0.6 to +0.6 V and the sequencer of commit 4704c11, as the as-drawn figure does. The ss_cold header of these copies was written in the same form as signoff's, and its as-drawn margins read about 1 deg under those of the project's own ota_loop runs. The change takes about a third of the W away, while a reference raised by 0.1 V takes two thirds. It has not been drawn, and the injection, noise, supply and modulator rows have not been run with it.

## Effect on the model

| model at ff_hot, extracted frontend | model_sndr, noise / none | model_sine, 5 cycles in 4096 periods: deck phase, 16-phase mean (range) |
|---|---|---|
| before, sequencer of commit 4704c11 (build/work/ffhot/model_ff_hot, build/work/ffhot/model_sine_ff_hot) | 78.1 dB / 81.5 dB | 79.2 dB (HD3 -80.2 dBc), 79.9 dB (77.2 to 86.0) |
| after, slot-0 packet of 3 Ts/8 (build/work/ffhot/model_ff_hot_final, build/work/ffhot/model_sine_ff_hot_final) | 78.4 dB / 80.2 dB | 80.8 dB (HD3 -81.7 dBc), 79.2 dB (75.8 to 86.0) |

With the same fit, model_sndr reads 80.2 dB at tt and 79.6 dB at ss_cold, and model_sine 80.6 and 80.0 dB at the deck's phase (build/work/ffhot/model_CORNER_final and build/work/ffhot/model_sine_CORNER_final). The push terms move the model by less than its spread between phases and seeds. The transistor record at ff_hot (70.7 dB without noise, HD3 -72.0 dBc) is still 8 dB under the model, so this mechanism does not account for it. No transistor sine run was made for this note, and none has been made on the present sequencer.
