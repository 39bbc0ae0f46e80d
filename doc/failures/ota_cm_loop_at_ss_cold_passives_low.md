# OTA loops short of margin at ss, -40 C, 1.62 V with res and cap low

The crossing runs on the extracted core (`make crossings`) gave the OTA's differential loop 54.96 deg and its common-mode loop 36 deg at ss, -40 C and 1.62 V with res and cap low. The locked corners kept 66.7 deg and 55.4 deg at worst. The ota_loop bench first printed the common-mode margin there as 396 deg: its T = G / (1 - G) turns by 180 deg where the closed common-mode loop peaks above 0 dB (4.5 dB at 1.6 MHz), and the phase, unwrapped by cph, was not brought back into one turn. Both margins are now wrapped into (-360, 0] before they are taken.

The Miller zero resistor went from 18 to 25 kOhm, which moves the zero below the differential crossover. That mends the differential loop and adds 3 deg to the common-mode loop.

The common-mode loop crosses at 1.6 MHz there, close to the pole of the CMP diode that drives the gates of both second-stage loads. Two repairs were tried and dropped. A CMP diode at twice the current gave 22 deg. An error-amplifier pair of 2/2 in place of 4/1 gave 61 deg, but it also cut the common-mode loop gain at 1 kHz to 2 dB at that crossing, and the injection nonlinearity at ff, 85 C, 1.62 V rose from 0.074 % to 0.112 %, over the 0.1 % limit.

The third repair was kept. The feed-forward capacitors across the sense resistors went from 0.1 to 0.2 pF (6.9 to 9.8 um a side). With the 1 MOhm sense resistors their zero moves from 1.6 to 0.8 MHz, below the common-mode crossover, and adds lead there without touching the loop's gain at low frequency. Seen from the differential loop, each output carries 0.1 pF more towards CMS, which takes 1 to 2.5 deg of the differential margin. The drawn cell keeps its outline (145.7 x 508.4 um) and passes DRC and LVS. The common-mode margin at the crossing is now 53.9 deg extracted, and the injection nonlinearity at ff, 85 C, 1.62 V is 0.078 %.

| extracted, deg (diff / cm) | 18 kOhm | 25 kOhm | 25 kOhm, CS 0.2 pF |
|---|---|---|---|
| tt | 76.1 / 68.2 | 83.0 / 70.4 | 81.2 / 83.3 |
| ss_cold | 66.7 / 55.4 | 78.3 / 57.9 | 75.8 / 72.3 |
| ff_hot | 72.3 / 67.2 | 77.9 / 69.2 | 76.6 / 81.2 |
| ss, -40 C, 1.62 V, res and cap low | 55.0 / 36.4 | 65.6 / 39.0 | 63.7 / 53.9 |
| ff, 85 C, 1.62 V | 70.6 / 67.2 | 78.0 / 69.1 | 76.5 / 80.6 |
| ff, 85 C, 1.62 V, res and cap high | 85.1 / 72.7 | 87.2 / 74.5 | 86.0 / 85.3 |

The figures come from `signoff sim signoff/arlem.toml ota_loop --corner CORNER` and `signoff sim mk/crossings.toml ota_loop --corner CROSSING --samples 0`, each with the layout redrawn and extracted, on copies of the project for the first two columns and on the project for the last (run folders build/work/cmcap/ota_loop_CORNER). The injection figures come from `signoff sim mk/crossings.toml injection --corner ff_hot_low --samples 0` on copies of the project with each change.
