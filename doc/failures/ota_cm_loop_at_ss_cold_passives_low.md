# OTA loops short of margin at ss, -40 C, 1.62 V with res and cap low

The crossing runs on the extracted core (`make crossings`) gave the OTA's differential loop 54.96 deg and its common-mode loop 36 deg at ss, -40 C and 1.62 V with res and cap low. The locked corners kept 66.7 deg and 55.4 deg at worst. The ota_loop bench first printed the common-mode margin there as 396 deg: its T = G / (1 - G) turns by 180 deg where the closed common-mode loop peaks above 0 dB (4.5 dB at 1.6 MHz), and the phase, unwrapped by cph, was not brought back into one turn. Both margins are now wrapped into (-360, 0] before they are taken.

The Miller zero resistor went from 18 to 25 kOhm, which moves the zero below the differential crossover. That mends the differential loop and adds 3 deg to the common-mode loop.

The common-mode loop crosses at 1.6 MHz there, close to the pole of the CMP diode that drives the gates of both second-stage loads. Two repairs were tried and dropped. A CMP diode at twice the current gave 22 deg. An error-amplifier pair of 2/2 in place of 4/1 gave 61 deg, but it also cut the common-mode loop gain at 1 kHz to 2 dB at that crossing, and the injection nonlinearity at ff, 85 C, 1.62 V rose from 0.074 % to 0.112 %, over the 0.1 % limit. The common-mode margin at this crossing stays at 39 deg and is listed in signoff/pending.

| extracted, deg (diff / cm) | 18 kOhm | 25 kOhm |
|---|---|---|
| tt | 76.1 / 68.2 | 83.0 / 70.4 |
| ss_cold | 66.7 / 55.4 | 78.3 / 57.9 |
| ff_hot | 72.3 / 67.2 | 77.9 / 69.2 |
| ss, -40 C, 1.62 V, res and cap low | 55.0 / 36.4 | 65.6 / 39.0 |
| ff, 85 C, 1.62 V | 70.6 / 67.2 | 78.0 / 69.1 |
| ff, 85 C, 1.62 V, res and cap high | 85.1 / 72.7 | 87.2 / 74.5 |

The figures come from `signoff sim signoff/arlem.toml ota_loop --corner CORNER` and `signoff sim mk/crossings.toml ota_loop --corner CROSSING --samples 0` on copies of the project with each change, each with the layout redrawn and extracted. The injection figures come from `signoff sim mk/crossings.toml injection --corner ff_hot_low --samples 0` on the same copies.
