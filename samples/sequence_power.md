# Closed sequences

Each closed input sequence (config/sequences.toml) runs in one ngspice deck, every input behind its drive's buffer and capacitor, every output at the drive's load. A step's energy is the supply's over its window by `.measure integ`, less the leakage of the state that it ends in (the check's own holds). The library books a step as the input group that its when selects before the edge, at the slew measured at the pin, plus the output group of each output that moves (its when selected after the edge) at that slew and the load, plus half of C V^2 for each output edge. The sequence's sums agree within 5 % of the ngspice energy or 0.5 fJ an edge, whichever is larger.

| sequence | cell | corner | drive | steps | ngspice (fJ) | library (fJ) | share |
| --- | --- | --- | --- | --- | --- | --- | --- |
| reset_clk_high_d_high | sg13g2_dfrbp_1 | typ | edges | 4 | 113.68 | 113.14 | 0.10 |
| reset_clk_high_d_high | sg13g2_dfrbp_1 | typ | slow | 4 | 92.67 | 92.50 | 0.04 |
| reset_clk_high_after_d_fall | sg13g2_dfrbp_1 | typ | edges | 6 | 112.62 | 112.12 | 0.09 |
| reset_clk_high_after_d_fall | sg13g2_dfrbp_1 | typ | slow | 6 | 92.20 | 92.07 | 0.03 |
| reset_clk_low_d_high | sg13g2_dfrbp_1 | typ | edges | 4 | 113.57 | 113.04 | 0.09 |
| reset_clk_low_d_high | sg13g2_dfrbp_1 | typ | slow | 4 | 92.65 | 92.35 | 0.07 |
| reset_clk_low_after_d_fall | sg13g2_dfrbp_1 | typ | edges | 6 | 111.87 | 111.43 | 0.08 |
| reset_clk_low_after_d_fall | sg13g2_dfrbp_1 | typ | slow | 6 | 91.03 | 90.84 | 0.04 |
| reset_clk_high_d_high | sg13g2_dfrbp_1 | mission_low | edges | 4 | 78.34 | 77.84 | 0.13 |
| reset_clk_high_d_high | sg13g2_dfrbp_1 | mission_low | slow | 4 | 56.07 | 55.85 | 0.08 |
| reset_clk_high_after_d_fall | sg13g2_dfrbp_1 | mission_low | edges | 6 | 77.65 | 77.20 | 0.12 |
| reset_clk_high_after_d_fall | sg13g2_dfrbp_1 | mission_low | slow | 6 | 55.62 | 55.41 | 0.07 |
| reset_clk_low_d_high | sg13g2_dfrbp_1 | mission_low | edges | 4 | 78.15 | 77.65 | 0.13 |
| reset_clk_low_d_high | sg13g2_dfrbp_1 | mission_low | slow | 4 | 56.09 | 55.80 | 0.10 |
| reset_clk_low_after_d_fall | sg13g2_dfrbp_1 | mission_low | edges | 6 | 77.00 | 76.57 | 0.11 |
| reset_clk_low_after_d_fall | sg13g2_dfrbp_1 | mission_low | slow | 6 | 55.24 | 55.04 | 0.07 |
| reset_clk_high_d_high | sg13g2_dfrbp_1 | cold | edges | 4 | 113.52 | 112.89 | 0.11 |
| reset_clk_high_d_high | sg13g2_dfrbp_1 | cold | slow | 4 | 82.48 | 82.24 | 0.06 |
| reset_clk_high_after_d_fall | sg13g2_dfrbp_1 | cold | edges | 6 | 112.48 | 111.89 | 0.10 |
| reset_clk_high_after_d_fall | sg13g2_dfrbp_1 | cold | slow | 6 | 81.79 | 81.60 | 0.05 |
| reset_clk_low_d_high | sg13g2_dfrbp_1 | cold | edges | 4 | 113.27 | 112.64 | 0.11 |
| reset_clk_low_d_high | sg13g2_dfrbp_1 | cold | slow | 4 | 82.41 | 82.09 | 0.08 |
| reset_clk_low_after_d_fall | sg13g2_dfrbp_1 | cold | edges | 6 | 111.54 | 111.01 | 0.09 |
| reset_clk_low_after_d_fall | sg13g2_dfrbp_1 | cold | slow | 6 | 81.14 | 80.97 | 0.04 |
| reset_clk_high_d_high | sg13g2_dfrbp_1 | hot | edges | 4 | 115.39 | 115.17 | 0.04 |
| reset_clk_high_d_high | sg13g2_dfrbp_1 | hot | slow | 4 | 120.83 | 120.82 | 0.00 |
| reset_clk_high_after_d_fall | sg13g2_dfrbp_1 | hot | edges | 6 | 114.33 | 114.17 | 0.03 |
| reset_clk_high_after_d_fall | sg13g2_dfrbp_1 | hot | slow | 6 | 120.55 | 120.52 | 0.01 |
| reset_clk_low_d_high | sg13g2_dfrbp_1 | hot | edges | 4 | 115.62 | 115.48 | 0.02 |
| reset_clk_low_d_high | sg13g2_dfrbp_1 | hot | slow | 4 | 121.31 | 121.12 | 0.03 |
| reset_clk_low_after_d_fall | sg13g2_dfrbp_1 | hot | edges | 6 | 114.16 | 114.05 | 0.02 |
| reset_clk_low_after_d_fall | sg13g2_dfrbp_1 | hot | slow | 6 | 118.41 | 118.18 | 0.04 |

## reset_clk_high_d_high, typ, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 35.2 | 51.89 | 51.71 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & D & !RESET_B'; Q_N rise related RESET_B 'CLK & D & !RESET_B' |
| 1 | RESET_B rise | 41.9 | -1.37 | 6.25 | RESET_B rise '!Q & CLK & D' |
| 2 | CLK fall | 33.8 | 20.26 | 12.30 | CLK fall 'D & RESET_B & !Q' |
| 3 | CLK rise | 39.2 | 42.90 | 42.87 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |

## reset_clk_high_d_high, typ, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1211.4 | 38.04 | 38.00 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & D & !RESET_B'; Q_N rise related RESET_B 'CLK & D & !RESET_B' |
| 1 | RESET_B rise | 1626.1 | -0.07 | 7.56 | RESET_B rise '!Q & CLK & D' |
| 2 | CLK fall | 1209.0 | 23.44 | 15.54 | CLK fall 'D & RESET_B & !Q' |
| 3 | CLK rise | 1625.0 | 31.26 | 31.39 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |

## reset_clk_high_after_d_fall, typ, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 35.1 | 48.95 | 40.33 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & !D & !RESET_B'; Q_N rise related RESET_B 'CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 41.4 | -2.52 | -2.54 | RESET_B rise '!Q & CLK & !D' |
| 2 | D rise | 35.9 | 0.25 | 7.91 | D rise 'CLK & RESET_B & !Q' |
| 3 | CLK fall | 33.8 | 20.26 | 12.30 | CLK fall 'D & RESET_B & !Q' |
| 4 | CLK rise | 39.3 | 42.90 | 42.87 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 5 | D fall | 31.6 | 2.78 | 11.26 | D fall 'CLK & RESET_B & Q' |

## reset_clk_high_after_d_fall, typ, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1209.6 | 33.86 | 25.07 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & !D & !RESET_B'; Q_N rise related RESET_B 'CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 1623.5 | -2.52 | -2.54 | RESET_B rise '!Q & CLK & !D' |
| 2 | D rise | 1615.3 | 2.09 | 9.70 | D rise 'CLK & RESET_B & !Q' |
| 3 | CLK fall | 1209.0 | 23.43 | 15.54 | CLK fall 'D & RESET_B & !Q' |
| 4 | CLK rise | 1625.0 | 31.26 | 31.39 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 5 | D fall | 1201.7 | 4.09 | 12.90 | D fall 'CLK & RESET_B & Q' |

## reset_clk_low_d_high, typ, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 35.1 | 51.53 | 51.38 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & D & !RESET_B'; Q_N rise related RESET_B '!CLK & D & !RESET_B' |
| 1 | RESET_B rise | 41.5 | 6.48 | 6.49 | RESET_B rise '!Q & !CLK & D' |
| 2 | CLK rise | 39.2 | 42.90 | 42.87 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 3 | CLK fall | 33.8 | 12.66 | 12.30 | CLK fall 'D & RESET_B & Q' |

## reset_clk_low_d_high, typ, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1211.1 | 37.14 | 37.05 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & D & !RESET_B'; Q_N rise related RESET_B '!CLK & D & !RESET_B' |
| 1 | RESET_B rise | 1627.2 | 8.31 | 8.36 | RESET_B rise '!Q & !CLK & D' |
| 2 | CLK rise | 1625.0 | 31.26 | 31.39 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 3 | CLK fall | 1209.0 | 15.95 | 15.54 | CLK fall 'D & RESET_B & Q' |

## reset_clk_low_after_d_fall, typ, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 35.1 | 40.59 | 40.47 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & !D & !RESET_B'; Q_N rise related RESET_B '!CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 41.1 | -2.53 | -2.55 | RESET_B rise '!Q & !CLK & !D' |
| 2 | D rise | 35.8 | 7.86 | 7.95 | D rise '!CLK & RESET_B & !Q' |
| 3 | CLK rise | 39.2 | 42.91 | 42.87 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 4 | CLK fall | 33.8 | 12.65 | 12.30 | CLK fall 'D & RESET_B & Q' |
| 5 | D fall | 31.6 | 10.38 | 10.40 | D fall '!CLK & RESET_B & Q' |

## reset_clk_low_after_d_fall, typ, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1208.4 | 24.93 | 24.93 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & !D & !RESET_B'; Q_N rise related RESET_B '!CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 1623.2 | -2.53 | -2.55 | RESET_B rise '!Q & !CLK & !D' |
| 2 | D rise | 1615.5 | 9.74 | 9.82 | D rise '!CLK & RESET_B & !Q' |
| 3 | CLK rise | 1625.0 | 31.26 | 31.39 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 4 | CLK fall | 1209.0 | 15.95 | 15.54 | CLK fall 'D & RESET_B & Q' |
| 5 | D fall | 1201.8 | 11.68 | 11.69 | D fall '!CLK & RESET_B & Q' |

## reset_clk_high_d_high, mission_low, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 51.6 | 35.63 | 35.47 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & D & !RESET_B'; Q_N rise related RESET_B 'CLK & D & !RESET_B' |
| 1 | RESET_B rise | 59.1 | -0.88 | 4.35 | RESET_B rise '!Q & CLK & D' |
| 2 | CLK fall | 49.8 | 13.96 | 8.48 | CLK fall 'D & RESET_B & !Q' |
| 3 | CLK rise | 55.6 | 29.62 | 29.53 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |

## reset_clk_high_d_high, mission_low, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1803.3 | 23.98 | 23.95 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & D & !RESET_B'; Q_N rise related RESET_B 'CLK & D & !RESET_B' |
| 1 | RESET_B rise | 2301.9 | -0.76 | 4.32 | RESET_B rise '!Q & CLK & D' |
| 2 | CLK fall | 1800.1 | 14.20 | 8.88 | CLK fall 'D & RESET_B & !Q' |
| 3 | CLK rise | 2301.1 | 18.65 | 18.70 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |

## reset_clk_high_after_d_fall, mission_low, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 51.6 | 33.63 | 27.75 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & !D & !RESET_B'; Q_N rise related RESET_B 'CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 58.5 | -1.70 | -1.71 | RESET_B rise '!Q & CLK & !D' |
| 2 | D rise | 51.2 | 0.21 | 5.45 | D rise 'CLK & RESET_B & !Q' |
| 3 | CLK fall | 49.8 | 13.96 | 8.48 | CLK fall 'D & RESET_B & !Q' |
| 4 | CLK rise | 55.6 | 29.62 | 29.53 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 5 | D fall | 46.7 | 1.94 | 7.68 | D fall 'CLK & RESET_B & Q' |

## reset_clk_high_after_d_fall, mission_low, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1800.7 | 21.75 | 15.79 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & !D & !RESET_B'; Q_N rise related RESET_B 'CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 2298.2 | -1.70 | -1.71 | RESET_B rise '!Q & CLK & !D' |
| 2 | D rise | 2287.4 | 0.55 | 5.63 | D rise 'CLK & RESET_B & !Q' |
| 3 | CLK fall | 1800.1 | 14.20 | 8.88 | CLK fall 'D & RESET_B & !Q' |
| 4 | CLK rise | 2301.1 | 18.65 | 18.70 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 5 | D fall | 1789.5 | 2.16 | 8.11 | D fall 'CLK & RESET_B & Q' |

## reset_clk_low_d_high, mission_low, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 51.6 | 35.32 | 35.15 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & D & !RESET_B'; Q_N rise related RESET_B '!CLK & D & !RESET_B' |
| 1 | RESET_B rise | 58.6 | 4.48 | 4.49 | RESET_B rise '!Q & !CLK & D' |
| 2 | CLK rise | 55.6 | 29.62 | 29.53 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 3 | CLK fall | 49.8 | 8.73 | 8.48 | CLK fall 'D & RESET_B & Q' |

## reset_clk_low_d_high, mission_low, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1802.8 | 23.70 | 23.64 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & D & !RESET_B'; Q_N rise related RESET_B '!CLK & D & !RESET_B' |
| 1 | RESET_B rise | 2303.6 | 4.57 | 4.57 | RESET_B rise '!Q & !CLK & D' |
| 2 | CLK rise | 2301.1 | 18.65 | 18.70 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 3 | CLK fall | 1800.1 | 9.16 | 8.88 | CLK fall 'D & RESET_B & Q' |

## reset_clk_low_after_d_fall, mission_low, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 51.5 | 27.86 | 27.72 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & !D & !RESET_B'; Q_N rise related RESET_B '!CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 58.1 | -1.70 | -1.71 | RESET_B rise '!Q & !CLK & !D' |
| 2 | D rise | 51.1 | 5.40 | 5.46 | D rise '!CLK & RESET_B & !Q' |
| 3 | CLK rise | 55.6 | 29.62 | 29.53 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 4 | CLK fall | 49.8 | 8.73 | 8.48 | CLK fall 'D & RESET_B & Q' |
| 5 | D fall | 46.6 | 7.09 | 7.09 | D fall '!CLK & RESET_B & Q' |

## reset_clk_low_after_d_fall, mission_low, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1798.8 | 16.30 | 16.30 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & !D & !RESET_B'; Q_N rise related RESET_B '!CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 2297.8 | -1.70 | -1.71 | RESET_B rise '!Q & !CLK & !D' |
| 2 | D rise | 2287.9 | 5.65 | 5.69 | D rise '!CLK & RESET_B & !Q' |
| 3 | CLK rise | 2301.1 | 18.66 | 18.70 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 4 | CLK fall | 1800.1 | 9.16 | 8.88 | CLK fall 'D & RESET_B & Q' |
| 5 | D fall | 1789.5 | 7.18 | 7.18 | D fall '!CLK & RESET_B & Q' |

## reset_clk_high_d_high, cold, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 33.8 | 51.76 | 51.55 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & D & !RESET_B'; Q_N rise related RESET_B 'CLK & D & !RESET_B' |
| 1 | RESET_B rise | 38.8 | -1.39 | 6.22 | RESET_B rise '!Q & CLK & D' |
| 2 | CLK fall | 32.4 | 20.28 | 12.36 | CLK fall 'D & RESET_B & !Q' |
| 3 | CLK rise | 36.2 | 42.86 | 42.77 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |

## reset_clk_high_d_high, cold, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1166.4 | 35.25 | 35.22 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & D & !RESET_B'; Q_N rise related RESET_B 'CLK & D & !RESET_B' |
| 1 | RESET_B rise | 1502.8 | -1.13 | 6.23 | RESET_B rise '!Q & CLK & D' |
| 2 | CLK fall | 1164.2 | 21.00 | 13.32 | CLK fall 'D & RESET_B & !Q' |
| 3 | CLK rise | 1502.0 | 27.35 | 27.47 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |

## reset_clk_high_after_d_fall, cold, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 33.8 | 48.86 | 40.33 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & !D & !RESET_B'; Q_N rise related RESET_B 'CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 38.3 | -2.54 | -2.55 | RESET_B rise '!Q & CLK & !D' |
| 2 | D rise | 33.2 | 0.23 | 7.87 | D rise 'CLK & RESET_B & !Q' |
| 3 | CLK fall | 32.4 | 20.29 | 12.36 | CLK fall 'D & RESET_B & !Q' |
| 4 | CLK rise | 36.2 | 42.86 | 42.77 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 5 | D fall | 30.4 | 2.77 | 11.11 | D fall 'CLK & RESET_B & Q' |

## reset_clk_high_after_d_fall, cold, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1164.7 | 31.91 | 23.32 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & !D & !RESET_B'; Q_N rise related RESET_B 'CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 1500.4 | -2.54 | -2.55 | RESET_B rise '!Q & CLK & !D' |
| 2 | D rise | 1492.9 | 0.83 | 8.19 | D rise 'CLK & RESET_B & !Q' |
| 3 | CLK fall | 1164.2 | 21.00 | 13.32 | CLK fall 'D & RESET_B & !Q' |
| 4 | CLK rise | 1502.0 | 27.35 | 27.47 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 5 | D fall | 1157.2 | 3.23 | 11.85 | D fall 'CLK & RESET_B & Q' |

## reset_clk_low_d_high, cold, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 33.7 | 51.29 | 51.08 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & D & !RESET_B'; Q_N rise related RESET_B '!CLK & D & !RESET_B' |
| 1 | RESET_B rise | 38.4 | 6.41 | 6.43 | RESET_B rise '!Q & !CLK & D' |
| 2 | CLK rise | 36.2 | 42.87 | 42.77 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 3 | CLK fall | 32.4 | 12.70 | 12.36 | CLK fall 'D & RESET_B & Q' |

## reset_clk_low_d_high, cold, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1166.1 | 34.71 | 34.63 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & D & !RESET_B'; Q_N rise related RESET_B '!CLK & D & !RESET_B' |
| 1 | RESET_B rise | 1503.8 | 6.64 | 6.68 | RESET_B rise '!Q & !CLK & D' |
| 2 | CLK rise | 1502.0 | 27.35 | 27.47 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 3 | CLK fall | 1164.2 | 13.71 | 13.32 | CLK fall 'D & RESET_B & Q' |

## reset_clk_low_after_d_fall, cold, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 33.7 | 40.47 | 40.27 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & !D & !RESET_B'; Q_N rise related RESET_B '!CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 38.0 | -2.54 | -2.56 | RESET_B rise '!Q & !CLK & !D' |
| 2 | D rise | 33.2 | 7.79 | 7.89 | D rise '!CLK & RESET_B & !Q' |
| 3 | CLK rise | 36.3 | 42.87 | 42.77 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 4 | CLK fall | 32.4 | 12.70 | 12.36 | CLK fall 'D & RESET_B & Q' |
| 5 | D fall | 30.3 | 10.26 | 10.28 | D fall '!CLK & RESET_B & Q' |

## reset_clk_low_after_d_fall, cold, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1163.5 | 23.90 | 23.90 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & !D & !RESET_B'; Q_N rise related RESET_B '!CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 1500.1 | -2.54 | -2.55 | RESET_B rise '!Q & !CLK & !D' |
| 2 | D rise | 1493.2 | 8.24 | 8.34 | D rise '!CLK & RESET_B & !Q' |
| 3 | CLK rise | 1502.0 | 27.35 | 27.47 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 4 | CLK fall | 1164.2 | 13.71 | 13.32 | CLK fall 'D & RESET_B & Q' |
| 5 | D fall | 1157.2 | 10.48 | 10.50 | D fall '!CLK & RESET_B & Q' |

## reset_clk_high_d_high, hot, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 38.8 | 52.61 | 52.56 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & D & !RESET_B'; Q_N rise related RESET_B 'CLK & D & !RESET_B' |
| 1 | RESET_B rise | 44.8 | -1.36 | 6.53 | RESET_B rise '!Q & CLK & D' |
| 2 | CLK fall | 37.3 | 20.57 | 12.38 | CLK fall 'D & RESET_B & !Q' |
| 3 | CLK rise | 42.0 | 43.57 | 43.70 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |

## reset_clk_high_d_high, hot, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1354.4 | 46.13 | 46.08 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & D & !RESET_B'; Q_N rise related RESET_B 'CLK & D & !RESET_B' |
| 1 | RESET_B rise | 1703.6 | 2.63 | 11.05 | RESET_B rise '!Q & CLK & D' |
| 2 | CLK fall | 1351.8 | 30.62 | 22.09 | CLK fall 'D & RESET_B & !Q' |
| 3 | CLK rise | 1702.6 | 41.44 | 41.60 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |

## reset_clk_high_after_d_fall, hot, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 38.7 | 49.62 | 40.71 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & !D & !RESET_B'; Q_N rise related RESET_B 'CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 44.2 | -2.52 | -2.53 | RESET_B rise '!Q & CLK & !D' |
| 2 | D rise | 38.4 | 0.28 | 8.20 | D rise 'CLK & RESET_B & !Q' |
| 3 | CLK fall | 37.3 | 20.57 | 12.38 | CLK fall 'D & RESET_B & !Q' |
| 4 | CLK rise | 42.0 | 43.57 | 43.70 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 5 | D fall | 34.7 | 2.82 | 11.71 | D fall 'CLK & RESET_B & Q' |

## reset_clk_high_after_d_fall, hot, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1352.4 | 39.62 | 30.20 | RESET_B fall 'Q'; Q fall related RESET_B 'CLK & !D & !RESET_B'; Q_N rise related RESET_B 'CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 1701.1 | -2.53 | -2.54 | RESET_B rise '!Q & CLK & !D' |
| 2 | D rise | 1692.5 | 4.95 | 13.34 | D rise 'CLK & RESET_B & !Q' |
| 3 | CLK fall | 1351.8 | 30.62 | 22.09 | CLK fall 'D & RESET_B & !Q' |
| 4 | CLK rise | 1702.6 | 41.44 | 41.60 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 5 | D fall | 1343.7 | 6.46 | 15.83 | D fall 'CLK & RESET_B & Q' |

## reset_clk_low_d_high, hot, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 38.8 | 52.53 | 52.60 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & D & !RESET_B'; Q_N rise related RESET_B '!CLK & D & !RESET_B' |
| 1 | RESET_B rise | 44.4 | 6.78 | 6.80 | RESET_B rise '!Q & !CLK & D' |
| 2 | CLK rise | 41.9 | 43.57 | 43.71 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 3 | CLK fall | 37.3 | 12.73 | 12.38 | CLK fall 'D & RESET_B & Q' |

## reset_clk_low_d_high, hot, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1354.2 | 44.34 | 44.26 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & D & !RESET_B'; Q_N rise related RESET_B '!CLK & D & !RESET_B' |
| 1 | RESET_B rise | 1705.0 | 13.10 | 13.17 | RESET_B rise '!Q & !CLK & D' |
| 2 | CLK rise | 1702.6 | 41.44 | 41.60 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 3 | CLK fall | 1351.8 | 22.43 | 22.09 | CLK fall 'D & RESET_B & Q' |

## reset_clk_low_after_d_fall, hot, drive edges

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 38.6 | 41.32 | 41.41 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & !D & !RESET_B'; Q_N rise related RESET_B '!CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 43.8 | -2.52 | -2.55 | RESET_B rise '!Q & !CLK & !D' |
| 2 | D rise | 38.2 | 8.20 | 8.25 | D rise '!CLK & RESET_B & !Q' |
| 3 | CLK rise | 41.9 | 43.57 | 43.71 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 4 | CLK fall | 37.3 | 12.73 | 12.38 | CLK fall 'D & RESET_B & Q' |
| 5 | D fall | 34.6 | 10.85 | 10.86 | D fall '!CLK & RESET_B & Q' |

## reset_clk_low_after_d_fall, hot, drive slow

| step | edge | slew (ps) | ngspice (fJ) | library (fJ) | groups |
| --- | --- | --- | --- | --- | --- |
| 0 | RESET_B fall | 1351.1 | 28.14 | 28.07 | RESET_B fall 'Q'; Q fall related RESET_B '!CLK & !D & !RESET_B'; Q_N rise related RESET_B '!CLK & !D & !RESET_B' |
| 1 | RESET_B rise | 1700.9 | -2.53 | -2.55 | RESET_B rise '!Q & !CLK & !D' |
| 2 | D rise | 1692.7 | 13.75 | 13.81 | D rise '!CLK & RESET_B & !Q' |
| 3 | CLK rise | 1702.6 | 41.44 | 41.60 | CLK rise 'D & RESET_B & !Q'; Q rise related CLK; Q_N fall related CLK |
| 4 | CLK fall | 1351.8 | 22.43 | 22.09 | CLK fall 'D & RESET_B & Q' |
| 5 | D fall | 1343.9 | 15.17 | 15.17 | D fall '!CLK & RESET_B & Q' |
