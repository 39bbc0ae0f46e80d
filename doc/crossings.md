# Crossing runs

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, with the corners of mk/crossings.toml: ss at -40 C and 1.62 V with res and cap high (the ss_cold corner), ff at 85 C and 1.62 V with res and cap low, and the passives set against the transistors (ss at -40 C with res and cap low, ff at 85 C with res and cap high, both at 1.62 V). `make crossings` repeats them. Every bench takes its bias from arlem_bias. The first integrator with its DAC is the extracted layout, and the other blocks are schematics.

## OTA loop in the integrator (ota_loop)

The first crossing runs on the extracted core found the differential margin at 55.0 deg and the common-mode margin at 36 deg with the passives low (design failure note on the OTA loops at ss_cold with passives low). The Miller zero resistor then went to 25 kOhm, and the common-mode margin with the passives low stayed at 39.0 deg. With the OTA as it stands (second stage at twice its current, Miller zero resistor 17.6 kOhm, feed-forward capacitors of 0.2 pF), `signoff sim mk/crossings.toml ota_loop --corner CROSSING --samples 0 --out build/work/final/ota_loop_CROSSING` with the layout redrawn gives:

| crossing | unity gain (MHz) | phase margin (deg) | cm phase margin (deg) |
|---|---|---|---|
| ss, -40 C, 1.62 V | 11.5 | 96.0 | 71.5 |
| ff, 85 C, 1.62 V | 22.3 | 89.5 | 70.9 |
| ss, -40 C, 1.62 V, passives low | 16.7 | 84.4 | 55.2 |
| ff, 85 C, 1.62 V, passives high | 19.0 | 100.1 | 78.3 |

## Injection and modulator (injection, modulator)

These ran with the 18 kOhm Miller zero resistor (run folders build/crossings/CROSSING, from `make crossings`). With 25 kOhm the four-slot figure at ff, 85 C, 1.62 V is 0.074 % (one slot 0.089 %), from a copy of the project with the layout redrawn; the other crossings of these two benches were not repeated. The one-slot sweep misses 0.1 % at ss, -40 C, where the OTA is slowest, while four slots stay below 0.025 %.

| crossing | nonlinearity, four slots (%) | one slot (%) | residue (%) | mean error (% FS) | gain error (%) | supply (uW) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 0.024 | 0.113 | 1.71 | 0.24 | -0.41 | 49.3 |
| ff, 85 C, 1.62 V | 0.073 | 0.086 | 0.17 | 0.11 | +0.21 | 121.3 |
| ss, -40 C, 1.62 V, passives low | 0.012 | 0.068 | 0.97 | 0.34 | -0.22 | 63.9 |
| ff, 85 C, 1.62 V, passives high | 0.026 | 0.088 | 0.82 | 0.74 | +0.95 | 93.1 |

The residue is read as the plate voltage against the virtual ground at the end of a dump, so at ss, -40 C it also carries the virtual-ground error of the slower extracted loop (about 16 mV against 10 mV on the schematic). The gain error with the passives high at ff is +0.95 %, the nearest to the 1 % target, because the inverted unit, a small MIM with a large share of perimeter capacitance, follows the cap corner less than the error that it cancels there.

## gm-C loop (gmc_loop)

Schematic, from the same runs.

| crossing | cm phase margin (deg) | gm (uS) | dc gain (dB) | cm error (mV) |
|---|---|---|---|---|
| ss, -40 C, 1.62 V | 116.8 | 1.89 | 39.6 | -8.7 |
| ff, 85 C, 1.62 V | 117.3 | 2.17 | 39.7 | -7.8 |
| ss, -40 C, 1.62 V, passives low | 116.1 | 2.57 | 39.9 | -9.7 |
| ff, 85 C, 1.62 V, passives high | 117.8 | 1.63 | 39.4 | -8.3 |

## Comparator (comparator)

With the mended comparator and the staircase bench (design failure note on the comparator's wrong sign at small inputs), every level of 1 mV and more is decided the right way at all four crossings, with offset and hysteresis 0 to the staircase's 0.25 mV. A 1 mV input is decided on the latched Q in 4.81 ns at ss, -40 C and 2.64 ns at ff, 85 C, both at 1.62 V. The comparator draws 101 and 204 nA. The passives do not enter this bench (run folders build/work/comparator/crossings_CORNER).

## Bias start-up (startup)

Both slow ramps give a delay of 0 us at every crossing (the bias is within 5 % before the ramp ends). The 1 us ramp is the one that shows a delay.

| crossing | final IB_OTA (uA) | designed (uA) | error | start-up share | delay after 1 us ramp (us) |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 1.527 | 1.458 | +4.7 % | under 0.0001 % | 0.78 |
| ff, 85 C, 1.62 V | 2.382 | 2.629 | -9.4 % | 0.0001 % | 0.82 |
| ss, -40 C, 1.62 V, passives low | 2.062 | 1.947 | +5.9 % | under 0.0001 % | 0.76 |
| ff, 85 C, 1.62 V, passives high | 1.739 | 1.969 | -11.6 % | 0.0002 % | 1.02 |

## Mismatch of the OTA loop and the injection sweep

Five fixed-seed mismatch samples at tt, extracted core, made by `make block-mismatch` (run folder build/block-mismatch).

| bench | nominal | five samples |
|---|---|---|
| ota_loop, phase margin (deg) | 83.0 | 82.5 to 83.6 |
| ota_loop, unity gain (MHz) | 16.4 | 13.5 to 19.2 |
| ota_loop, cm phase margin (deg) | 70.4 | 69.6 to 71.4 |
| injection, nonlinearity, four slots (%) | 0.013 | 0.012 to 0.018 |
| injection, nonlinearity, one slot (%) | 0.014 | 0.012 to 0.039 |
| injection, residue (%) | 0.05 | 0.02 to 0.12 |

The unity gain moves with the bias cell's own mismatch, which sets the OTA's current.
