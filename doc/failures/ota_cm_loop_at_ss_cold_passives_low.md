# OTA loops short of margin at ss, -40 C, 1.62 V with res and cap low

The crossing runs on the extracted core (`make crossings`) gave the OTA's differential loop 54.96 deg and its common-mode loop 36 deg at ss, -40 C and 1.62 V with res and cap low. The locked corners kept 66.7 deg and 55.4 deg at worst. The ota_loop bench first printed the common-mode margin there as 396 deg: its T = G / (1 - G) turns by 180 deg where the closed common-mode loop peaks above 0 dB (4.5 dB at 1.6 MHz), and the phase, unwrapped by cph, was not brought back into one turn. Both margins are now wrapped into (-360, 0] before they are taken.

The common-mode loop crossed at 1.6 MHz, close to the pole of the CMP diode, which drives the gates of both second-stage loads. The error amplifier's pair is now 2/2 in place of 4/1 at the same 1 uA, which lowers its gm and the loop's crossing. The Miller zero resistor went from 18 to 25 kOhm, which moves the zero below the differential crossover. A larger CMP diode at twice the current made the common-mode margin worse (22 deg) and was not kept.

| extracted, deg (diff / cm) | before | after |
|---|---|---|
| tt | 76.1 / 68.2 | 82.9 / 73.2 |
| ss_cold | 66.7 / 55.4 | 78.6 / 73.3 |
| ff_hot | 72.3 / 67.2 | 78.3 / 73.5 |
| ss, -40 C, 1.62 V, res and cap low | 55.0 / 36.4 | 66.7 / 60.9 |
| ff, 85 C, 1.62 V | 70.6 / 67.2 | 79.1 / 77.0 |
| ff, 85 C, 1.62 V, res and cap high | 85.1 / 72.7 | 88.2 / 80.4 |

The figures come from `signoff sim signoff/arlem.toml ota_loop --corner CORNER` and `signoff sim mk/crossings.toml ota_loop --corner CROSSING --samples 0` on a copy of the project with each change, each with the layout redrawn and extracted.
