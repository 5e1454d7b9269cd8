# The compression bench against levels held for 36 ns, from make study-p1db on 8383812

The compression bench (`benches/p1db.spice`) drives the LNA at 60 GHz from 50 ohm through a staircase of 8 input levels, each held for 3 to 5 ns and read in its last 1 ns window by `gamlay/post/p1db.py`. The study runs the same deck once more for each level with v(env) held at that level from 0.1 ns to 36 ns, and reads the run in its last 1 ns window in the same way. The change of a level is that of its fundamental output over its last two windows.

The 36 ns compression is measured against the 36 ns gain at -50.00 dBm. A held level is left out of the 36 ns point when its change exceeds 0.05 dB or its greatest line that is no harmonic of the drive lies above -40 dBc. The staircase's point is read as the post script reads it, which fails where a level up to the point has not settled and skips an unsettled level past it. The supply current and the lines are taken in the last window.

## typical

| input (dBm) | gain, staircase (dB) | gain, 36 ns (dB) | staircase less 36 ns (dB) | change, staircase (dB) | change, 36 ns (dB) | compression, 36 ns (dB) | supply, 36 ns (mA) | greatest line, staircase / 36 ns (dBc at GHz) | 30 GHz line, staircase / 36 ns (dBc) | note |
|---|---|---|---|---|---|---|---|---|---|---|
| -50.00 | 31.025 | 31.001 | +0.025 | -0.0028 | -0.0001 | 0.000 | 8.280 | -88.8 at 61 / -105.5 at 59 | -105.7 / -108.2 |  |
| -42.00 | 30.810 | 30.673 | +0.137 | -0.0150 | -0.0006 | 0.327 | 8.715 | -72.8 at 61 / -97.2 at 59 | -98.4 / -106.5 |  |
| -38.00 | 30.557 | 30.280 | +0.276 | -0.0305 | -0.0012 | 0.720 | 9.427 | -66.1 at 61 / -91.7 at 59 | -93.4 / -105.0 |  |
| -36.00 | 30.398 | 30.042 | +0.355 | -0.0401 | -0.0017 | 0.958 | 10.036 | -63.6 at 61 / -89.2 at 59 | -91.2 / -104.0 |  |
| -34.50 | 30.252 | 29.895 | +0.357 | -0.0392 | -0.0021 | 1.106 | 10.662 | -63.1 at 61 / -87.7 at 59 | -91.0 / -103.4 |  |
| -33.00 | 30.164 | 29.770 | +0.394 | -0.0442 | -0.0029 | 1.231 | 11.457 | -61.9 at 61 / -85.0 at 59 | -89.9 / -102.2 |  |
| -32.00 | 30.045 | 29.717 | +0.328 | -0.0396 | -0.0027 | 1.284 | 12.104 | -62.9 at 61 / -85.8 at 59 | -90.2 / -103.9 |  |
| -31.00 | 29.975 | 29.673 | +0.302 | -0.0363 | -0.0028 | 1.328 | 12.871 | -58.8 at 48 / -57.5 at 48 | -95.2 / -110.2 |  |

## slow_hot

| input (dBm) | gain, staircase (dB) | gain, 36 ns (dB) | staircase less 36 ns (dB) | change, staircase (dB) | change, 36 ns (dB) | compression, 36 ns (dB) | supply, 36 ns (mA) | greatest line, staircase / 36 ns (dBc at GHz) | 30 GHz line, staircase / 36 ns (dBc) | note |
|---|---|---|---|---|---|---|---|---|---|---|
| -50.00 | 23.424 | 23.412 | +0.012 | -0.0017 | -0.0000 | 0.000 | 8.061 | -92.5 at 61 / -115.7 at 61 | -129.8 / -120.6 |  |
| -42.00 | 23.353 | 23.284 | +0.069 | -0.0098 | -0.0002 | 0.128 | 8.121 | -77.1 at 59 / -105.3 at 61 | -104.2 / -119.7 |  |
| -38.00 | 23.220 | 23.067 | +0.153 | -0.0211 | -0.0006 | 0.345 | 8.230 | -70.1 at 61 / -98.5 at 61 | -96.8 / -119.7 |  |
| -36.00 | 23.078 | 22.873 | +0.205 | -0.0271 | -0.0009 | 0.539 | 8.334 | -67.5 at 61 / -95.0 at 61 | -94.4 / -120.2 |  |
| -34.50 | 22.895 | 22.671 | +0.224 | -0.0280 | -0.0012 | 0.741 | 8.448 | -66.6 at 61 / -92.6 at 61 | -94.2 / -120.8 |  |
| -33.00 | 22.687 | 22.422 | +0.265 | -0.0340 | -0.0016 | 0.990 | 8.606 | -65.0 at 61 / -90.6 at 61 | -92.5 / -121.3 |  |
| -32.00 | 22.469 | 22.229 | +0.241 | -0.0299 | -0.0019 | 1.184 | 8.742 | -65.7 at 61 / -89.1 at 61 | -93.6 / -122.4 |  |
| -31.00 | 22.264 | 22.022 | +0.242 | -0.0309 | -0.0023 | 1.390 | 8.910 | -65.4 at 61 / -87.4 at 61 | -93.6 / -124.5 |  |

## fast_cold

| input (dBm) | gain, staircase (dB) | gain, 36 ns (dB) | staircase less 36 ns (dB) | change, staircase (dB) | change, 36 ns (dB) | compression, 36 ns (dB) | supply, 36 ns (mA) | greatest line, staircase / 36 ns (dBc at GHz) | 30 GHz line, staircase / 36 ns (dBc) | note |
|---|---|---|---|---|---|---|---|---|---|---|
| -50.00 | 38.923 | 38.940 | -0.017 | +0.0068 | -0.0001 | 0.000 | 8.910 | -73.8 at 59 / -103.9 at 61 | -103.3 / -105.1 |  |
| -42.00 | 38.633 | 38.632 | +0.001 | +0.0191 | -0.0006 | 0.308 | 11.416 | -62.2 at 59 / -97.6 at 61 | -98.6 / -104.2 |  |
| -38.00 | 38.501 | 38.431 | +0.070 | +0.0101 | -0.0033 | 0.510 | 14.483 | -59.4 at 59 / -71.1 at 52 | -80.5 / -86.3 |  |
| -36.00 | 38.073 | 37.967 | +0.105 | +0.0020 | -0.0006 | 0.973 | 16.664 | -60.5 at 59 / -68.6 at 62 | -103.5 / -94.8 |  |
| -34.50 | 37.550 | 37.447 | +0.104 | -0.0053 | -0.0008 | 1.494 | 18.642 | -57.2 at 61 / -65.1 at 69 | -86.7 / -84.8 |  |
| -33.00 | 37.315 | 37.269 | +0.046 | +0.0017 | -0.0006 | 1.671 | 23.339 | -56.5 at 62 / -58.6 at 61 | -62.6 / -70.4 |  |
| -32.00 | 26.728 | 34.951 | -8.223 | +2.6715 | -0.0186 | 3.989 | 23.501 | 0.3 at 61 / -12.5 at 90 | -3.4 / -15.3 | unsettled in the staircase, line above -40 dBc at 36 ns |
| -31.00 | 34.982 | 35.277 | -0.295 | +14.2805 | +6.8358 | 3.663 | 24.027 | -21.4 at 90 / -29.6 at 90 | -23.4 / -31.3 | unsettled in the staircase, unsettled at 36 ns, line above -40 dBc at 36 ns |

## 1 dB points

| corner | staircase (dBm) | 36 ns (dBm) | staircase less 36 ns (dB) |
|---|---|---|---|
| typical | -31.72 | -35.58 | +3.86 |
| slow_hot | -31.78 | -32.95 | +1.17 |
| fast_cold | -35.57 | -35.92 | +0.35 |

## What the comparison shows

The staircase's 1 dB point lies 3.86 dB above the 36 ns point at typical, 1.17 dB above it at slow_hot and 0.35 dB above it at fast_cold. Where both have settled, the staircase's gain differs from the 36 ns gain by at most 0.39 dB (-33.00 dBm at typical), and by 0.025 dB or less at the lowest level. The staircase's levels that lie more than 0.05 dB from the 36 ns gain change by at most 0.044 dB over their last two windows, within the post script's 0.05 dB, so its settling test does not see the bias still moving. At typical the 36 ns compression grows by only 0.22 dB from -34.50 to -31.00 dBm, so a small error of gain there moves the point far. At fast_cold the line at 30 GHz, half the drive's frequency, lies above -40 dBc from -32.00 dBm in the 36 ns runs and from -32.00 dBm in the staircase, so the LNA divides the drive there. The greatest line of those 36 ns runs lies at 90 GHz, an odd multiple of 30 GHz.
