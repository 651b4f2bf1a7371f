| cell | corner | table | constrained slew (ps) | related slew (ps) | Liberty (ps) | fresh search (ps) | error (ps) | share of bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 42.7 | - | 119.45 | 119.92 | 0.47 | 0.08 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 225.0 | - | 177.06 | 184.80 | 7.74 | 0.84 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 807.6 | - | 321.24 | 329.96 | 8.72 | 0.53 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 1779.6 | - | 460.80 | 468.10 | 7.30 | 0.31 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 42.7 | - | 135.55 | 129.11 | 6.44 | 1.00 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 225.0 | - | 181.42 | 194.43 | 13.00 | 1.34 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 807.6 | - | 305.04 | 313.04 | 8.00 | 0.51 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 1779.6 | - | 403.82 | 410.87 | 7.05 | 0.34 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 98.0 | -47.97 | -43.75 | 4.22 | 1.93 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 807.6 | -2.59 | -2.40 | 0.19 | 0.10 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 1779.6 | 29.57 | 29.88 | 0.31 | 0.16 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 225.0 | 98.0 | -94.90 | -101.37 | 6.48 | 1.28 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 225.0 | 807.6 | -55.26 | -62.59 | 7.33 | 2.34 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 225.0 | 1779.6 | -22.99 | -30.35 | 7.37 | 3.68 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 807.6 | 98.0 | -175.97 | -185.18 | 9.21 | 1.00 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 807.6 | 807.6 | -157.71 | -162.72 | 5.02 | 0.62 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 807.6 | 1779.6 | -126.76 | -131.46 | 4.70 | 0.71 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 98.0 | -239.49 | -247.17 | 7.68 | 0.62 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 807.6 | -250.75 | -256.48 | 5.73 | 0.45 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 1779.6 | -223.31 | -227.39 | 4.07 | 0.36 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 98.0 | -16.86 | -6.37 | 10.50 | 5.25 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 807.6 | 86.93 | 90.25 | 3.32 | 0.74 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 1779.6 | 153.09 | 155.46 | 2.37 | 0.31 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 225.0 | 98.0 | -73.92 | -74.67 | 0.75 | 0.20 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 225.0 | 807.6 | 24.66 | 19.58 | 5.08 | 2.54 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 225.0 | 1779.6 | 90.74 | 85.44 | 5.30 | 1.24 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 807.6 | 98.0 | -177.81 | -185.30 | 7.49 | 0.81 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 807.6 | 807.6 | -106.45 | -111.12 | 4.67 | 0.84 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 807.6 | 1779.6 | -44.64 | -49.24 | 4.60 | 1.87 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 98.0 | -263.67 | -279.97 | 16.30 | 1.16 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 807.6 | -235.28 | -240.77 | 5.49 | 0.46 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 1779.6 | -183.62 | -188.97 | 5.35 | 0.57 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 98.0 | 120.81 | 105.19 | 15.63 | 2.97 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 807.6 | 45.14 | 44.05 | 1.10 | 0.50 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 1779.6 | 3.80 | 2.53 | 1.27 | 0.64 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 225.0 | 98.0 | 184.63 | 177.51 | 7.12 | 0.80 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 225.0 | 807.6 | 102.97 | 108.90 | 5.93 | 1.09 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 225.0 | 1779.6 | 59.48 | 65.93 | 6.45 | 1.96 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 807.6 | 98.0 | 321.36 | 312.58 | 8.78 | 0.56 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 807.6 | 807.6 | 223.30 | 225.77 | 2.47 | 0.22 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 807.6 | 1779.6 | 173.37 | 176.35 | 2.98 | 0.34 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 98.0 | 456.07 | 445.52 | 10.55 | 0.47 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 807.6 | 342.41 | 343.53 | 1.13 | 0.07 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 1779.6 | 284.93 | 286.21 | 1.28 | 0.09 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 98.0 | 110.69 | 93.48 | 17.21 | 3.68 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 645.8 | -7.56 | -8.16 | 0.60 | 0.30 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 1009.9 | -45.40 | -46.31 | 0.91 | 0.39 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 1779.6 | -100.91 | -104.63 | 3.72 | 0.71 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 225.0 | 98.0 | 181.74 | 174.65 | 7.08 | 0.81 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 225.0 | 645.8 | 63.64 | 71.87 | 8.24 | 2.29 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 225.0 | 1009.9 | 25.13 | 32.54 | 7.41 | 3.71 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 225.0 | 1779.6 | -31.37 | -27.11 | 4.26 | 2.13 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 98.0 | 338.48 | 330.63 | 7.85 | 0.47 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 645.8 | 222.18 | 229.65 | 7.47 | 0.65 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 1009.9 | 183.35 | 190.54 | 7.19 | 0.75 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 1779.6 | 125.86 | 129.94 | 4.07 | 0.63 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 98.0 | 498.84 | 487.92 | 10.93 | 0.45 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 645.8 | 383.07 | 390.16 | 7.10 | 0.36 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 1009.9 | 345.66 | 352.18 | 6.52 | 0.37 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 1779.6 | 289.48 | 293.38 | 3.91 | 0.27 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 42.7 | - | 112.05 | 107.29 | 4.76 | 0.89 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 225.0 | - | 200.48 | 217.25 | 16.77 | 1.54 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 807.6 | - | 393.55 | 403.89 | 10.34 | 0.51 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 1779.6 | - | 578.10 | 586.51 | 8.42 | 0.29 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 98.0 | 129.57 | 114.31 | 15.26 | 2.67 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 54.43 | 53.81 | 0.63 | 0.23 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | 13.34 | 12.47 | 0.86 | 0.43 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 225.0 | 98.0 | 190.35 | 181.17 | 9.18 | 1.01 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 225.0 | 807.6 | 111.42 | 116.37 | 4.95 | 0.85 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 225.0 | 1779.6 | 69.27 | 74.48 | 5.22 | 1.40 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 98.0 | 326.99 | 316.35 | 10.63 | 0.67 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 807.6 | 236.73 | 238.47 | 1.75 | 0.15 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | 190.62 | 192.56 | 1.94 | 0.20 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 98.0 | 480.81 | 469.81 | 11.00 | 0.47 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 379.21 | 379.71 | 0.50 | 0.03 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 327.58 | 328.33 | 0.75 | 0.05 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 42.7 | 98.0 | -104.39 | -94.40 | 10.00 | 2.12 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 42.7 | 807.6 | -43.19 | -42.85 | 0.34 | 0.16 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 42.7 | 1779.6 | -7.07 | -3.70 | 3.37 | 1.69 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 225.0 | 98.0 | -163.02 | -158.58 | 4.44 | 0.56 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 225.0 | 807.6 | -99.01 | -104.45 | 5.45 | 1.04 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 225.0 | 1779.6 | -62.45 | -66.22 | 3.77 | 1.14 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 98.0 | -290.70 | -283.41 | 7.29 | 0.51 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 807.6 | -219.51 | -221.91 | 2.40 | 0.22 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 1779.6 | -181.45 | -181.17 | 0.28 | 0.03 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 98.0 | -429.20 | -421.12 | 8.08 | 0.38 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 807.6 | -353.90 | -352.73 | 1.17 | 0.07 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -313.99 | -316.04 | 2.04 | 0.13 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 42.7 | - | 81.23 | 84.27 | 3.04 | 0.72 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 225.0 | - | 144.23 | 155.52 | 11.28 | 1.45 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 807.6 | - | 261.99 | 271.05 | 9.06 | 0.67 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 1779.6 | - | 377.10 | 377.60 | 0.50 | 0.03 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 42.7 | - | 108.33 | 103.93 | 4.40 | 0.85 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 225.0 | - | 170.57 | 183.34 | 12.77 | 1.39 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 807.6 | - | 311.11 | 318.47 | 7.36 | 0.46 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 1779.6 | - | 439.46 | 448.35 | 8.89 | 0.40 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 42.7 | 98.0 | -60.49 | -53.30 | 7.20 | 2.70 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 42.7 | 807.6 | -43.46 | -44.47 | 1.01 | 0.45 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 42.7 | 1779.6 | -47.22 | -48.12 | 0.89 | 0.37 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 225.0 | 98.0 | -110.04 | -106.33 | 3.71 | 0.70 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 225.0 | 807.6 | -83.17 | -87.09 | 3.92 | 0.90 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 225.0 | 1779.6 | -85.01 | -90.38 | 5.37 | 1.19 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 807.6 | 98.0 | -208.61 | -200.54 | 8.07 | 0.80 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 807.6 | 807.6 | -163.33 | -164.09 | 0.75 | 0.09 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 807.6 | 1779.6 | -158.85 | -159.06 | 0.21 | 0.03 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 1779.6 | 98.0 | -306.14 | -296.25 | 9.89 | 0.67 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 1779.6 | 807.6 | -253.42 | -254.12 | 0.70 | 0.05 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 1779.6 | 1779.6 | -244.66 | -245.92 | 1.26 | 0.10 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 98.0 | -31.01 | -15.11 | 15.90 | 7.95 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 807.6 | 74.38 | 77.86 | 3.48 | 0.89 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 1779.6 | 122.40 | 124.29 | 1.89 | 0.30 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 225.0 | 98.0 | -74.14 | -68.48 | 5.66 | 1.65 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 225.0 | 807.6 | 33.20 | 31.55 | 1.65 | 0.82 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 225.0 | 1779.6 | 86.84 | 85.66 | 1.18 | 0.28 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 98.0 | -148.91 | -149.02 | 0.12 | 0.02 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 807.6 | -47.06 | -46.73 | 0.33 | 0.14 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 1779.6 | 16.06 | 16.04 | 0.02 | 0.01 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 98.0 | -207.65 | -209.48 | 1.83 | 0.17 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 807.6 | -119.42 | -118.53 | 0.89 | 0.15 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 1779.6 | -51.72 | -52.27 | 0.55 | 0.21 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 98.0 | 100.55 | 79.73 | 20.82 | 5.22 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 807.6 | 77.96 | 80.12 | 2.15 | 0.54 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 1779.6 | 95.76 | 97.84 | 2.08 | 0.43 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 225.0 | 98.0 | 152.72 | 138.83 | 13.89 | 2.00 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 225.0 | 807.6 | 123.11 | 128.64 | 5.53 | 0.86 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 225.0 | 1779.6 | 138.59 | 144.43 | 5.83 | 0.81 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 807.6 | 98.0 | 259.90 | 242.97 | 16.93 | 1.39 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 807.6 | 807.6 | 217.14 | 220.81 | 3.67 | 0.33 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 807.6 | 1779.6 | 227.36 | 231.05 | 3.70 | 0.32 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 98.0 | 366.74 | 347.38 | 19.36 | 1.11 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 807.6 | 315.56 | 317.72 | 2.17 | 0.14 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 1779.6 | 323.79 | 327.36 | 3.57 | 0.22 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 42.7 | 98.0 | 46.72 | 35.32 | 11.39 | 5.70 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 42.7 | 807.6 | -47.00 | -49.56 | 2.56 | 1.03 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 42.7 | 1779.6 | -98.76 | -101.14 | 2.38 | 0.47 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 225.0 | 98.0 | 91.34 | 86.89 | 4.44 | 1.02 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 225.0 | 807.6 | -2.08 | 2.61 | 4.69 | 2.34 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 225.0 | 1779.6 | -57.18 | -53.29 | 3.89 | 1.46 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 807.6 | 98.0 | 173.89 | 166.07 | 7.82 | 0.94 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 807.6 | 807.6 | 81.30 | 83.64 | 2.34 | 0.56 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 807.6 | 1779.6 | 21.94 | 24.29 | 2.34 | 1.17 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 98.0 | 245.35 | 233.80 | 11.54 | 0.99 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 807.6 | 150.40 | 151.65 | 1.25 | 0.17 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 1779.6 | 88.69 | 90.30 | 1.61 | 0.36 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 42.7 | 98.0 | -95.57 | -88.25 | 7.31 | 1.66 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 42.7 | 807.6 | -62.30 | -63.26 | 0.96 | 0.30 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 42.7 | 1779.6 | -41.03 | -41.41 | 0.37 | 0.18 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 225.0 | 98.0 | -140.51 | -138.52 | 1.99 | 0.29 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 225.0 | 807.6 | -106.41 | -113.19 | 6.78 | 1.20 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 225.0 | 1779.6 | -85.52 | -91.96 | 6.44 | 1.40 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 807.6 | 98.0 | -224.06 | -218.34 | 5.72 | 0.52 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 807.6 | 807.6 | -186.33 | -189.70 | 3.37 | 0.35 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 807.6 | 1779.6 | -166.33 | -168.92 | 2.59 | 0.31 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 1779.6 | 98.0 | -303.69 | -293.98 | 9.71 | 0.66 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 1779.6 | 807.6 | -260.67 | -262.75 | 2.08 | 0.16 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 1779.6 | 1779.6 | -240.47 | -243.37 | 2.90 | 0.24 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 98.0 | -25.49 | -13.23 | 12.26 | 6.13 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 807.6 | 95.82 | 98.59 | 2.77 | 0.56 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 1779.6 | 168.87 | 171.05 | 2.18 | 0.25 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 225.0 | 98.0 | -69.11 | -63.12 | 5.98 | 1.90 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 225.0 | 807.6 | 54.06 | 50.56 | 3.50 | 1.38 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 225.0 | 1779.6 | 127.79 | 124.07 | 3.72 | 0.60 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 807.6 | 98.0 | -144.05 | -133.47 | 10.58 | 1.59 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 807.6 | 807.6 | -15.82 | -13.66 | 2.16 | 1.08 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 807.6 | 1779.6 | 60.13 | 61.83 | 1.70 | 0.55 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 98.0 | -205.77 | -193.66 | 12.12 | 1.25 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 807.6 | -72.06 | -70.27 | 1.79 | 0.51 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 1779.6 | 6.62 | 7.48 | 0.86 | 0.43 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 42.7 | 98.0 | 106.28 | 94.73 | 11.55 | 2.44 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 42.7 | 807.6 | 128.79 | 127.01 | 1.77 | 0.28 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 42.7 | 1779.6 | 199.62 | 193.42 | 6.20 | 0.64 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 225.0 | 98.0 | 149.40 | 144.05 | 5.35 | 0.74 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 225.0 | 807.6 | 159.88 | 161.75 | 1.87 | 0.23 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 225.0 | 1779.6 | 215.03 | 210.84 | 4.19 | 0.40 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 807.6 | 98.0 | 230.48 | 223.30 | 7.19 | 0.64 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 807.6 | 807.6 | 221.18 | 221.06 | 0.12 | 0.01 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 807.6 | 1779.6 | 253.21 | 249.29 | 3.92 | 0.31 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 1779.6 | 98.0 | 308.76 | 301.24 | 7.52 | 0.50 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 1779.6 | 807.6 | 284.35 | 283.78 | 0.57 | 0.04 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 1779.6 | 1779.6 | 300.59 | 297.59 | 3.00 | 0.20 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 98.0 | 32.03 | 19.66 | 12.37 | 6.18 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 807.6 | -87.71 | -90.90 | 3.19 | 0.70 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 1779.6 | -155.81 | -158.31 | 2.50 | 0.32 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 225.0 | 98.0 | 74.89 | 68.66 | 6.23 | 1.82 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 225.0 | 807.6 | -47.33 | -44.44 | 2.88 | 1.30 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 225.0 | 1779.6 | -117.58 | -114.48 | 3.10 | 0.54 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 98.0 | 149.15 | 138.43 | 10.71 | 1.55 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 807.6 | 20.87 | 19.92 | 0.94 | 0.47 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 1779.6 | -53.39 | -53.58 | 0.18 | 0.07 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 98.0 | 210.67 | 198.54 | 12.14 | 1.22 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 807.6 | 76.34 | 74.42 | 1.92 | 0.52 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 1779.6 | -1.46 | -2.43 | 0.96 | 0.48 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 42.7 | - | 87.90 | 87.17 | 0.73 | 0.17 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 225.0 | - | 146.14 | 156.70 | 10.56 | 1.35 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 807.6 | - | 266.30 | 274.55 | 8.25 | 0.60 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 1779.6 | - | 362.84 | 369.53 | 6.69 | 0.36 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 98.0 | -67.55 | -52.79 | 14.77 | 5.59 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 645.8 | 34.33 | 34.04 | 0.29 | 0.14 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 1009.9 | 60.33 | 60.08 | 0.25 | 0.08 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 1779.6 | 92.32 | 94.51 | 2.19 | 0.46 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 225.0 | 98.0 | -111.88 | -102.65 | 9.23 | 1.80 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 225.0 | 645.8 | -9.70 | -15.67 | 5.96 | 2.98 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 225.0 | 1009.9 | 16.92 | 11.18 | 5.74 | 2.87 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 225.0 | 1779.6 | 49.59 | 46.89 | 2.70 | 1.15 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 98.0 | -194.42 | -182.36 | 12.06 | 1.32 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 645.8 | -90.75 | -93.75 | 3.00 | 0.64 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 1009.9 | -62.85 | -65.62 | 2.77 | 0.84 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 1779.6 | -28.35 | -28.55 | 0.21 | 0.10 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 98.0 | -273.71 | -261.13 | 12.57 | 0.96 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 645.8 | -167.25 | -165.94 | 1.32 | 0.16 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 1009.9 | -137.92 | -140.04 | 2.12 | 0.30 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 1779.6 | -101.39 | -100.74 | 0.65 | 0.13 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 42.7 | 98.0 | -89.28 | -83.04 | 6.24 | 1.50 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 42.7 | 807.6 | -71.55 | -72.28 | 0.73 | 0.20 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 42.7 | 1779.6 | -74.13 | -74.77 | 0.64 | 0.17 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 225.0 | 98.0 | -132.30 | -132.10 | 0.20 | 0.03 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 225.0 | 807.6 | -113.61 | -119.85 | 6.25 | 1.04 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 225.0 | 1779.6 | -116.13 | -122.26 | 6.13 | 1.00 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 807.6 | 98.0 | -206.04 | -201.24 | 4.80 | 0.48 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 807.6 | 807.6 | -183.84 | -187.06 | 3.22 | 0.34 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 807.6 | 1779.6 | -186.24 | -189.83 | 3.59 | 0.38 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 1779.6 | 98.0 | -267.09 | -260.67 | 6.42 | 0.49 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 1779.6 | 807.6 | -240.05 | -241.87 | 1.81 | 0.15 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 1779.6 | 1779.6 | -241.65 | -243.83 | 2.18 | 0.18 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 98.0 | 78.79 | 62.97 | 15.82 | 5.02 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 645.8 | -27.57 | -27.50 | 0.07 | 0.03 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 1009.9 | -53.92 | -54.03 | 0.10 | 0.04 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 1779.6 | -84.47 | -86.82 | 2.35 | 0.54 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 225.0 | 98.0 | 121.21 | 110.84 | 10.37 | 1.87 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 225.0 | 645.8 | 15.61 | 21.18 | 5.57 | 2.78 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 225.0 | 1009.9 | -11.32 | -6.00 | 5.32 | 2.66 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 225.0 | 1779.6 | -42.97 | -40.27 | 2.70 | 1.34 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 98.0 | 201.24 | 188.45 | 12.79 | 1.36 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 645.8 | 95.53 | 98.34 | 2.80 | 0.57 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 1009.9 | 67.41 | 69.87 | 2.46 | 0.70 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 1779.6 | 33.35 | 32.97 | 0.38 | 0.19 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 98.0 | 279.22 | 266.30 | 12.92 | 0.97 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 645.8 | 171.45 | 173.62 | 2.18 | 0.25 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 1009.9 | 141.92 | 143.79 | 1.87 | 0.26 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 1779.6 | 105.50 | 104.36 | 1.14 | 0.22 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 42.7 | 98.0 | 99.77 | 89.79 | 9.98 | 2.22 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 42.7 | 807.6 | 127.18 | 125.48 | 1.70 | 0.27 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 42.7 | 1779.6 | 207.82 | 202.65 | 5.17 | 0.51 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 225.0 | 98.0 | 141.09 | 137.81 | 3.28 | 0.48 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 225.0 | 807.6 | 158.31 | 161.09 | 2.78 | 0.34 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 225.0 | 1779.6 | 224.54 | 222.29 | 2.25 | 0.20 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 807.6 | 98.0 | 212.69 | 206.31 | 6.39 | 0.62 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 807.6 | 807.6 | 213.94 | 214.22 | 0.29 | 0.03 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 807.6 | 1779.6 | 260.21 | 257.65 | 2.56 | 0.20 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 1779.6 | 98.0 | 272.88 | 265.46 | 7.41 | 0.56 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 1779.6 | 807.6 | 262.37 | 261.90 | 0.47 | 0.04 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 1779.6 | 1779.6 | 296.39 | 293.94 | 2.45 | 0.17 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 28.2 | - | 100.52 | 100.29 | 0.23 | 0.05 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 64.7 | - | 106.59 | 104.58 | 2.01 | 0.38 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 225.0 | - | 158.96 | 169.08 | 10.11 | 1.20 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 807.6 | - | 298.06 | 305.69 | 7.62 | 0.50 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 1779.6 | - | 432.96 | 439.26 | 6.30 | 0.29 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 42.7 | - | 94.65 | 94.75 | 0.10 | 0.02 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 225.0 | - | 178.39 | 194.87 | 16.48 | 1.69 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 807.6 | - | 327.60 | 336.80 | 9.19 | 0.55 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 1779.6 | - | 454.82 | 462.28 | 7.47 | 0.32 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 98.0 | -19.88 | -36.80 | 16.92 | 8.46 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -137.33 | -141.83 | 4.50 | 0.63 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | -197.86 | -201.95 | 4.08 | 0.40 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 225.0 | 98.0 | 2.14 | -8.75 | 10.88 | 5.44 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 225.0 | 807.6 | -110.89 | -111.82 | 0.93 | 0.17 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 225.0 | 1779.6 | -171.61 | -172.53 | 0.92 | 0.11 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 98.0 | 49.12 | 36.02 | 13.09 | 6.55 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 807.6 | -63.21 | -66.82 | 3.61 | 1.08 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | -124.32 | -127.06 | 2.75 | 0.43 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 98.0 | 98.88 | 86.28 | 12.60 | 2.92 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | -13.39 | -16.27 | 2.88 | 1.44 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -74.18 | -76.28 | 2.10 | 0.55 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 98.0 | 48.82 | 61.45 | 12.63 | 4.11 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 807.6 | 163.81 | 166.47 | 2.67 | 0.32 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 225.94 | 227.78 | 1.84 | 0.16 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 225.0 | 98.0 | 18.75 | 28.22 | 9.47 | 4.73 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 225.0 | 807.6 | 132.65 | 132.28 | 0.37 | 0.06 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 225.0 | 1779.6 | 194.49 | 193.12 | 1.37 | 0.14 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 98.0 | -33.23 | -20.61 | 12.62 | 6.31 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 807.6 | 79.94 | 82.67 | 2.73 | 0.66 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 1779.6 | 141.35 | 143.02 | 1.66 | 0.23 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 98.0 | -84.64 | -72.32 | 12.32 | 3.41 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 807.6 | 28.31 | 30.89 | 2.58 | 1.29 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 89.35 | 91.05 | 1.70 | 0.37 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 42.7 | - | 182.02 | 183.34 | 1.32 | 0.14 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 225.0 | - | 264.49 | 266.13 | 1.64 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 807.6 | - | 502.78 | 516.66 | 13.88 | 0.54 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 1779.6 | - | 763.68 | 777.21 | 13.53 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 42.7 | - | 216.57 | 211.18 | 5.39 | 0.51 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 225.0 | - | 270.39 | 276.98 | 6.59 | 0.48 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 807.6 | - | 472.75 | 486.83 | 14.08 | 0.58 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 1779.6 | - | 655.85 | 667.54 | 11.69 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 98.0 | -58.74 | -52.66 | 6.08 | 2.31 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 807.6 | 20.80 | 21.85 | 1.05 | 0.53 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 1779.6 | 81.19 | 82.19 | 0.99 | 0.24 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 225.0 | 98.0 | -123.65 | -128.86 | 5.20 | 0.81 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 225.0 | 807.6 | -54.83 | -62.41 | 7.57 | 2.43 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 225.0 | 1779.6 | 5.21 | -1.77 | 6.98 | 3.49 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 807.6 | 98.0 | -255.29 | -257.15 | 1.86 | 0.14 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 807.6 | 807.6 | -220.41 | -227.96 | 7.55 | 0.66 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 807.6 | 1779.6 | -163.61 | -170.09 | 6.48 | 0.76 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 98.0 | -381.09 | -379.84 | 1.26 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 807.6 | -390.74 | -401.68 | 10.94 | 0.54 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 1779.6 | -340.94 | -347.49 | 6.55 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 98.0 | -13.32 | -0.70 | 12.62 | 6.31 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 807.6 | 161.24 | 167.31 | 6.07 | 0.73 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 1779.6 | 284.53 | 288.80 | 4.27 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 225.0 | 98.0 | -89.52 | -88.26 | 1.26 | 0.29 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 225.0 | 807.6 | 78.93 | 76.60 | 2.34 | 0.61 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 225.0 | 1779.6 | 201.59 | 198.73 | 2.86 | 0.29 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 807.6 | 98.0 | -241.55 | -252.79 | 11.24 | 0.89 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 807.6 | 807.6 | -108.57 | -112.29 | 3.72 | 0.66 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 807.6 | 1779.6 | 7.75 | 3.47 | 4.28 | 2.14 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 98.0 | -374.89 | -392.55 | 17.66 | 0.90 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 807.6 | -307.08 | -314.23 | 7.15 | 0.46 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 1779.6 | -206.56 | -213.87 | 7.30 | 0.68 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 42.7 | 98.0 | 196.48 | 173.96 | 22.52 | 2.59 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 42.7 | 807.6 | 70.58 | 68.37 | 2.21 | 0.65 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 42.7 | 1779.6 | -6.42 | -9.10 | 2.68 | 1.34 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 225.0 | 98.0 | 283.66 | 269.10 | 14.56 | 1.08 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 225.0 | 807.6 | 152.65 | 157.21 | 4.57 | 0.58 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 225.0 | 1779.6 | 73.58 | 78.57 | 4.99 | 1.27 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 98.0 | 495.20 | 483.93 | 11.26 | 0.47 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 807.6 | 345.58 | 348.66 | 3.08 | 0.18 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 1779.6 | 257.87 | 261.59 | 3.72 | 0.28 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 98.0 | 735.67 | 726.21 | 9.45 | 0.26 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 807.6 | 563.59 | 566.54 | 2.95 | 0.10 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 1779.6 | 462.34 | 464.90 | 2.56 | 0.11 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 42.7 | - | 160.34 | 153.42 | 6.93 | 0.90 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 225.0 | - | 278.54 | 297.15 | 18.61 | 1.25 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 807.6 | - | 590.33 | 608.09 | 17.75 | 0.58 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 1779.6 | - | 896.57 | 914.08 | 17.51 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 98.0 | 210.96 | 190.65 | 20.30 | 2.13 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 85.87 | 85.49 | 0.38 | 0.09 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | 8.99 | 8.06 | 0.94 | 0.47 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 225.0 | 98.0 | 297.43 | 281.89 | 15.54 | 1.10 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 225.0 | 807.6 | 169.12 | 173.20 | 4.09 | 0.47 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 225.0 | 1779.6 | 91.44 | 95.56 | 4.13 | 0.86 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 98.0 | 509.63 | 497.22 | 12.41 | 0.50 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 807.6 | 368.51 | 372.09 | 3.57 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | 286.01 | 290.30 | 4.29 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 98.0 | 761.83 | 751.69 | 10.14 | 0.27 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 603.66 | 606.22 | 2.56 | 0.08 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 511.40 | 514.39 | 2.99 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 98.0 | -164.35 | -151.92 | 12.43 | 1.64 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 807.6 | -60.69 | -58.73 | 1.96 | 0.67 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 8.84 | 9.01 | 0.17 | 0.09 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 225.0 | 98.0 | -251.38 | -241.41 | 9.97 | 0.83 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 225.0 | 807.6 | -142.79 | -147.28 | 4.49 | 0.61 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 225.0 | 1779.6 | -73.01 | -78.08 | 5.07 | 1.30 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 98.0 | -453.83 | -444.82 | 9.02 | 0.41 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 807.6 | -336.01 | -338.67 | 2.66 | 0.16 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 1779.6 | -264.37 | -269.84 | 5.48 | 0.41 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 98.0 | -686.05 | -678.17 | 7.88 | 0.23 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 807.6 | -558.29 | -562.06 | 3.77 | 0.13 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -482.18 | -483.99 | 1.81 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 42.7 | 98.0 | 174.89 | 156.03 | 18.87 | 2.42 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 42.7 | 807.6 | -45.47 | -53.21 | 7.73 | 2.91 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 42.7 | 1779.6 | -193.89 | -201.00 | 7.11 | 0.71 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 225.0 | 98.0 | 267.55 | 256.88 | 10.67 | 0.83 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 225.0 | 807.6 | 47.13 | 45.85 | 1.28 | 0.56 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 225.0 | 1779.6 | -103.01 | -103.74 | 0.73 | 0.14 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 98.0 | 495.49 | 488.50 | 6.99 | 0.29 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 807.6 | 276.69 | 278.55 | 1.85 | 0.13 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 1779.6 | 122.95 | 124.83 | 1.88 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 98.0 | 754.06 | 746.76 | 7.30 | 0.20 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 807.6 | 538.67 | 543.13 | 4.46 | 0.16 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 1779.6 | 385.51 | 389.75 | 4.23 | 0.22 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 42.7 | - | 120.27 | 124.03 | 3.75 | 0.61 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 225.0 | - | 219.11 | 231.81 | 12.70 | 1.10 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 807.6 | - | 431.87 | 444.09 | 12.22 | 0.55 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 1779.6 | - | 643.75 | 653.49 | 9.73 | 0.30 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 42.7 | - | 157.55 | 150.33 | 7.22 | 0.96 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 225.0 | - | 240.55 | 256.82 | 16.26 | 1.27 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 807.6 | - | 471.55 | 480.74 | 9.19 | 0.38 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 1779.6 | - | 680.97 | 707.87 | 26.91 | 0.76 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 42.7 | 98.0 | -88.61 | -77.37 | 11.24 | 2.91 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 42.7 | 807.6 | -40.43 | -41.46 | 1.03 | 0.50 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 42.7 | 1779.6 | -17.62 | -16.00 | 1.62 | 0.81 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 225.0 | 98.0 | -164.10 | -146.48 | 17.61 | 2.40 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 225.0 | 807.6 | -105.62 | -103.03 | 2.59 | 0.50 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 225.0 | 1779.6 | -81.62 | -89.04 | 7.41 | 1.67 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 807.6 | 98.0 | -333.61 | -325.31 | 8.30 | 0.51 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 807.6 | 807.6 | -248.87 | -240.86 | 8.00 | 0.66 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 807.6 | 1779.6 | -217.29 | -218.84 | 1.55 | 0.14 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 1779.6 | 98.0 | -514.23 | -504.87 | 9.36 | 0.37 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 1779.6 | 807.6 | -411.86 | -414.23 | 2.37 | 0.11 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 1779.6 | 1779.6 | -368.59 | -370.86 | 2.27 | 0.12 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 98.0 | -36.26 | -20.95 | 15.30 | 7.65 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 807.6 | 137.63 | 142.99 | 5.36 | 0.75 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 1779.6 | 242.84 | 246.01 | 3.17 | 0.26 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 225.0 | 98.0 | -102.14 | -97.41 | 4.73 | 0.97 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 225.0 | 807.6 | 73.47 | 74.78 | 1.31 | 0.35 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 225.0 | 1779.6 | 184.93 | 186.56 | 1.63 | 0.17 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 98.0 | -238.47 | -240.81 | 2.34 | 0.19 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 807.6 | -68.34 | -67.87 | 0.47 | 0.14 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 1779.6 | 56.16 | 56.52 | 0.36 | 0.13 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 98.0 | -358.39 | -365.28 | 6.89 | 0.38 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 807.6 | -209.99 | -212.17 | 2.17 | 0.20 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 1779.6 | -80.02 | -80.29 | 0.27 | 0.07 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 98.0 | 149.84 | 118.80 | 31.04 | 5.23 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 807.6 | 73.75 | 73.37 | 0.38 | 0.10 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 1779.6 | 68.15 | 70.00 | 1.85 | 0.53 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 225.0 | 98.0 | 227.23 | 203.87 | 23.36 | 2.29 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 225.0 | 807.6 | 142.28 | 144.92 | 2.64 | 0.36 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 225.0 | 1779.6 | 134.95 | 141.60 | 6.64 | 0.94 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 807.6 | 98.0 | 406.37 | 386.12 | 20.25 | 1.05 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 807.6 | 807.6 | 299.52 | 299.51 | 0.01 | 0.00 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 807.6 | 1779.6 | 284.69 | 288.14 | 3.45 | 0.24 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 98.0 | 602.27 | 582.79 | 19.47 | 0.67 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 807.6 | 478.84 | 477.21 | 1.63 | 0.07 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 1779.6 | 455.98 | 459.57 | 3.59 | 0.16 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 42.7 | 98.0 | 59.95 | 46.56 | 13.39 | 5.75 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 42.7 | 807.6 | -111.65 | -118.09 | 6.44 | 1.09 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 42.7 | 1779.6 | -219.89 | -223.73 | 3.84 | 0.34 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 225.0 | 98.0 | 129.01 | 121.45 | 7.56 | 1.25 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 225.0 | 807.6 | -43.28 | -43.23 | 0.06 | 0.03 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 225.0 | 1779.6 | -155.90 | -156.07 | 0.16 | 0.02 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 807.6 | 98.0 | 278.22 | 269.98 | 8.24 | 0.61 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 807.6 | 807.6 | 105.49 | 107.27 | 1.78 | 0.33 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 807.6 | 1779.6 | -12.92 | -10.66 | 2.27 | 1.13 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 98.0 | 419.85 | 410.06 | 9.79 | 0.48 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 807.6 | 248.16 | 250.64 | 2.47 | 0.20 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 1779.6 | 128.86 | 131.96 | 3.10 | 0.47 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 42.7 | 98.0 | -139.49 | -128.37 | 11.12 | 1.73 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 42.7 | 807.6 | -82.96 | -84.77 | 1.81 | 0.43 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 42.7 | 1779.6 | -49.22 | -50.81 | 1.59 | 0.63 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 225.0 | 98.0 | -211.20 | -207.13 | 4.07 | 0.39 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 225.0 | 807.6 | -154.54 | -162.96 | 8.42 | 1.03 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 225.0 | 1779.6 | -121.12 | -128.84 | 7.73 | 1.20 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 807.6 | 98.0 | -355.71 | -349.02 | 6.70 | 0.38 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 807.6 | 807.6 | -296.19 | -301.97 | 5.79 | 0.38 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 807.6 | 1779.6 | -264.52 | -270.45 | 5.93 | 0.44 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 1779.6 | 98.0 | -501.92 | -494.41 | 7.50 | 0.30 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 1779.6 | 807.6 | -436.07 | -440.22 | 4.15 | 0.19 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 1779.6 | 1779.6 | -405.55 | -410.63 | 5.08 | 0.25 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 42.7 | 98.0 | 157.99 | 140.55 | 17.44 | 2.48 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 42.7 | 807.6 | 183.43 | 181.32 | 2.11 | 0.23 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 42.7 | 1779.6 | 283.29 | 273.48 | 9.81 | 0.72 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 225.0 | 98.0 | 226.97 | 216.56 | 10.41 | 0.96 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 225.0 | 807.6 | 236.54 | 238.84 | 2.30 | 0.19 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 225.0 | 1779.6 | 314.59 | 308.04 | 6.55 | 0.43 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 807.6 | 98.0 | 367.40 | 357.03 | 10.37 | 0.58 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 807.6 | 807.6 | 349.75 | 350.77 | 1.02 | 0.06 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 807.6 | 1779.6 | 394.66 | 390.17 | 4.49 | 0.23 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 1779.6 | 98.0 | 511.33 | 501.80 | 9.52 | 0.38 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 1779.6 | 807.6 | 472.35 | 473.30 | 0.95 | 0.04 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 1779.6 | 1779.6 | 495.08 | 492.06 | 3.02 | 0.12 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 98.0 | 51.43 | 39.79 | 11.64 | 5.82 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 807.6 | -129.70 | -136.04 | 6.34 | 0.93 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 1779.6 | -239.85 | -245.53 | 5.68 | 0.46 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 225.0 | 98.0 | 116.63 | 112.16 | 4.47 | 0.80 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 225.0 | 807.6 | -66.68 | -65.44 | 1.24 | 0.38 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 225.0 | 1779.6 | -179.44 | -177.68 | 1.75 | 0.20 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 98.0 | 245.12 | 236.96 | 8.16 | 0.69 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 807.6 | 54.75 | 52.99 | 1.76 | 0.66 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 1779.6 | -63.53 | -64.03 | 0.50 | 0.16 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 98.0 | 362.47 | 352.48 | 9.99 | 0.57 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 807.6 | 163.82 | 160.72 | 3.10 | 0.39 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 1779.6 | 40.11 | 38.64 | 1.47 | 0.73 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 42.7 | - | 129.21 | 130.09 | 0.88 | 0.14 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 225.0 | - | 219.21 | 230.45 | 11.24 | 0.98 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 807.6 | - | 440.47 | 454.23 | 13.76 | 0.61 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 1779.6 | - | 653.34 | 665.41 | 12.08 | 0.36 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 98.0 | -37.66 | -26.77 | 10.89 | 5.45 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 807.6 | 146.60 | 152.37 | 5.77 | 0.76 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 1499.4 | 242.93 | 242.26 | 0.67 | 0.06 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 2112.6 | 300.91 | 300.15 | 0.76 | 0.05 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 225.0 | 98.0 | -104.41 | -100.80 | 3.62 | 0.72 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 225.0 | 807.6 | 81.12 | 79.28 | 1.84 | 0.46 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 225.0 | 1499.4 | 177.80 | 169.57 | 8.23 | 0.97 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 225.0 | 2112.6 | 235.88 | 227.05 | 8.82 | 0.78 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 807.6 | 98.0 | -234.74 | -227.17 | 7.57 | 0.67 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 807.6 | 807.6 | -43.62 | -42.70 | 0.91 | 0.43 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 807.6 | 1499.4 | 54.92 | 49.46 | 5.46 | 2.21 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 807.6 | 2112.6 | 113.72 | 108.25 | 5.46 | 1.01 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1779.6 | 98.0 | -352.62 | -338.02 | 14.60 | 0.86 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1779.6 | 807.6 | -154.25 | -150.48 | 3.77 | 0.50 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1779.6 | 1499.4 | -52.47 | -57.38 | 4.91 | 1.71 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1779.6 | 2112.6 | 7.74 | 3.77 | 3.98 | 1.99 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 98.0 | -93.88 | -78.33 | 15.55 | 3.97 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 807.6 | 91.45 | 95.84 | 4.38 | 0.91 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 1779.6 | 200.07 | 202.36 | 2.29 | 0.23 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 225.0 | 98.0 | -166.60 | -155.62 | 10.98 | 1.41 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 225.0 | 807.6 | 20.68 | 19.35 | 1.33 | 0.66 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 225.0 | 1779.6 | 130.30 | 126.70 | 3.60 | 0.57 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 98.0 | -309.16 | -295.20 | 13.97 | 0.95 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 807.6 | -119.60 | -118.41 | 1.19 | 0.20 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 1779.6 | -6.86 | -5.62 | 1.23 | 0.62 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 98.0 | -453.85 | -435.76 | 18.09 | 0.83 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 807.6 | -260.00 | -256.89 | 3.12 | 0.24 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 1779.6 | -143.15 | -142.28 | 0.87 | 0.12 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 42.7 | 98.0 | -128.03 | -119.98 | 8.06 | 1.34 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 42.7 | 807.6 | -78.67 | -79.02 | 0.35 | 0.09 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 42.7 | 1779.6 | -53.36 | -53.54 | 0.18 | 0.07 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 225.0 | 98.0 | -194.29 | -193.28 | 1.00 | 0.10 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 225.0 | 807.6 | -144.27 | -152.12 | 7.85 | 1.03 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 225.0 | 1779.6 | -118.95 | -123.57 | 4.62 | 0.75 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 807.6 | 98.0 | -324.62 | -317.64 | 6.98 | 0.44 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 807.6 | 807.6 | -269.49 | -275.19 | 5.70 | 0.41 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 807.6 | 1779.6 | -244.69 | -249.19 | 4.51 | 0.36 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 1779.6 | 98.0 | -440.37 | -427.43 | 12.94 | 0.61 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 1779.6 | 807.6 | -379.60 | -384.01 | 4.41 | 0.23 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 1779.6 | 1779.6 | -354.81 | -359.69 | 4.87 | 0.27 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 98.0 | 120.81 | 101.67 | 19.14 | 3.77 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 645.8 | -54.98 | -53.73 | 1.25 | 0.46 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 1009.9 | -110.09 | -109.13 | 0.96 | 0.18 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 1779.6 | -181.85 | -184.99 | 3.14 | 0.34 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 225.0 | 98.0 | 187.88 | 174.33 | 13.55 | 1.55 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 225.0 | 645.8 | 13.82 | 20.91 | 7.09 | 3.54 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 225.0 | 1009.9 | -41.56 | -34.93 | 6.63 | 3.31 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 225.0 | 1779.6 | -114.65 | -112.57 | 2.09 | 0.37 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 98.0 | 324.99 | 310.05 | 14.93 | 0.96 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 645.8 | 151.96 | 156.83 | 4.87 | 0.62 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 1009.9 | 95.33 | 99.63 | 4.29 | 0.86 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 1779.6 | 18.95 | 18.12 | 0.82 | 0.41 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 98.0 | 466.43 | 451.57 | 14.86 | 0.66 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 645.8 | 291.42 | 295.43 | 4.01 | 0.27 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 1009.9 | 233.01 | 236.53 | 3.53 | 0.30 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 1779.6 | 153.09 | 151.38 | 1.71 | 0.23 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 42.7 | 98.0 | 149.54 | 131.55 | 17.99 | 2.73 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 42.7 | 807.6 | 156.98 | 152.93 | 4.05 | 0.53 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 42.7 | 1779.6 | 237.28 | 227.43 | 9.84 | 0.87 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 225.0 | 98.0 | 212.94 | 203.87 | 9.08 | 0.89 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 225.0 | 807.6 | 208.60 | 211.51 | 2.91 | 0.28 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 225.0 | 1779.6 | 270.83 | 266.65 | 4.18 | 0.31 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 807.6 | 98.0 | 337.27 | 327.13 | 10.14 | 0.62 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 807.6 | 807.6 | 313.53 | 315.20 | 1.67 | 0.11 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 807.6 | 1779.6 | 349.25 | 346.98 | 2.27 | 0.13 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 1779.6 | 98.0 | 451.26 | 440.92 | 10.33 | 0.47 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 1779.6 | 807.6 | 412.42 | 413.67 | 1.25 | 0.06 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 1779.6 | 1779.6 | 431.98 | 429.79 | 2.19 | 0.10 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 28.2 | - | 162.30 | 159.90 | 2.41 | 0.30 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 64.7 | - | 159.88 | 151.42 | 8.46 | 1.12 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 225.0 | - | 228.59 | 240.92 | 12.33 | 1.02 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 807.6 | - | 451.20 | 465.28 | 14.08 | 0.61 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 1779.6 | - | 658.49 | 669.65 | 11.15 | 0.33 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 42.7 | - | 131.59 | 129.21 | 2.39 | 0.37 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 225.0 | - | 250.80 | 271.75 | 20.96 | 1.54 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 807.6 | - | 501.46 | 518.26 | 16.80 | 0.65 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 1779.6 | - | 720.74 | 733.93 | 13.19 | 0.36 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 98.0 | -16.90 | -42.03 | 25.13 | 11.96 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -219.96 | -228.77 | 8.81 | 0.77 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | -345.58 | -354.98 | 9.41 | 0.53 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 225.0 | 98.0 | 17.59 | 2.12 | 15.47 | 7.73 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 225.0 | 807.6 | -176.50 | -181.17 | 4.67 | 0.52 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 225.0 | 1779.6 | -303.48 | -308.94 | 5.45 | 0.35 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 98.0 | 108.93 | 94.83 | 14.09 | 2.97 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 807.6 | -83.29 | -88.65 | 5.36 | 1.21 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | -211.74 | -217.07 | 5.33 | 0.49 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 98.0 | 203.23 | 188.79 | 14.44 | 1.53 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 10.57 | 4.12 | 6.46 | 3.23 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -117.79 | -123.94 | 6.15 | 0.99 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 98.0 | 76.89 | 93.69 | 16.80 | 3.59 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 807.6 | 274.92 | 279.42 | 4.50 | 0.32 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 408.54 | 412.60 | 4.06 | 0.20 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 225.0 | 98.0 | 24.91 | 35.87 | 10.97 | 5.48 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 225.0 | 807.6 | 221.01 | 221.68 | 0.67 | 0.06 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 225.0 | 1779.6 | 353.44 | 352.81 | 0.63 | 0.04 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 98.0 | -74.87 | -62.07 | 12.80 | 4.13 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 807.6 | 120.00 | 122.18 | 2.18 | 0.36 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 1779.6 | 250.86 | 252.35 | 1.49 | 0.12 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 98.0 | -172.91 | -158.93 | 13.98 | 1.76 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 807.6 | 21.66 | 25.63 | 3.97 | 1.99 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 151.70 | 154.45 | 2.75 | 0.36 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 42.7 | - | 121.30 | 121.16 | 0.14 | 0.02 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 225.0 | - | 191.67 | 201.08 | 9.41 | 0.94 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 807.6 | - | 371.60 | 382.15 | 10.55 | 0.55 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 1779.6 | - | 549.49 | 558.30 | 8.81 | 0.32 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 98.0 | -43.58 | -39.12 | 4.46 | 2.23 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 807.6 | 16.69 | 17.37 | 0.68 | 0.34 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 1779.6 | 62.97 | 63.76 | 0.79 | 0.25 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 225.0 | 98.0 | -96.02 | -103.81 | 7.80 | 1.50 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 225.0 | 807.6 | -44.04 | -51.65 | 7.60 | 2.94 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 225.0 | 1779.6 | 2.29 | -5.14 | 7.43 | 3.72 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 807.6 | 98.0 | -192.99 | -202.49 | 9.50 | 0.94 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 807.6 | 807.6 | -167.96 | -173.73 | 5.76 | 0.66 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 807.6 | 1779.6 | -123.18 | -128.50 | 5.32 | 0.83 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 98.0 | -277.29 | -284.82 | 7.54 | 0.53 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 807.6 | -286.71 | -292.76 | 6.05 | 0.41 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 1779.6 | -244.86 | -249.51 | 4.64 | 0.37 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 98.0 | -10.23 | 1.10 | 11.33 | 5.66 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 807.6 | 118.46 | 122.64 | 4.18 | 0.68 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 1779.6 | 204.94 | 207.98 | 3.04 | 0.29 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 225.0 | 98.0 | -71.34 | -71.59 | 0.25 | 0.07 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 225.0 | 807.6 | 51.46 | 47.15 | 4.31 | 1.83 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 225.0 | 1779.6 | 137.78 | 133.17 | 4.62 | 0.69 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 807.6 | 98.0 | -184.73 | -194.91 | 10.17 | 1.04 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 807.6 | 807.6 | -93.15 | -97.87 | 4.72 | 0.97 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 807.6 | 1779.6 | -11.53 | -16.37 | 4.84 | 2.42 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 98.0 | -278.16 | -298.04 | 19.88 | 1.33 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 807.6 | -237.49 | -243.67 | 6.18 | 0.51 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 1779.6 | -166.77 | -172.97 | 6.20 | 0.72 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 98.0 | 119.95 | 103.34 | 16.62 | 3.22 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 807.6 | 28.14 | 26.29 | 1.85 | 0.92 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 1779.6 | -28.26 | -30.06 | 1.79 | 0.90 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 225.0 | 98.0 | 192.04 | 183.90 | 8.14 | 0.89 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 225.0 | 807.6 | 93.85 | 99.56 | 5.71 | 1.15 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 225.0 | 1779.6 | 35.52 | 42.03 | 6.50 | 3.10 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 807.6 | 98.0 | 352.81 | 343.72 | 9.09 | 0.53 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 807.6 | 807.6 | 236.04 | 238.67 | 2.63 | 0.22 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 807.6 | 1779.6 | 171.28 | 174.89 | 3.60 | 0.41 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 98.0 | 518.73 | 508.54 | 10.19 | 0.40 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 807.6 | 382.66 | 383.92 | 1.26 | 0.07 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 1779.6 | 308.80 | 310.83 | 2.03 | 0.13 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 98.0 | 128.84 | 112.81 | 16.03 | 2.84 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 37.59 | 36.32 | 1.27 | 0.63 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | -18.69 | -19.97 | 1.28 | 0.64 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 225.0 | 98.0 | 199.20 | 189.60 | 9.60 | 1.01 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 225.0 | 807.6 | 103.94 | 109.09 | 5.15 | 0.94 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 225.0 | 1779.6 | 46.85 | 52.51 | 5.66 | 2.16 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 98.0 | 360.25 | 350.25 | 10.00 | 0.57 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 807.6 | 251.87 | 254.85 | 2.98 | 0.23 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | 190.92 | 194.74 | 3.82 | 0.39 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 98.0 | 538.60 | 528.01 | 10.59 | 0.40 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 415.09 | 416.23 | 1.14 | 0.05 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 346.90 | 348.47 | 1.56 | 0.09 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 98.0 | -103.42 | -93.17 | 10.25 | 2.20 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 807.6 | -25.85 | -24.96 | 0.90 | 0.45 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 25.44 | 26.27 | 0.83 | 0.41 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 225.0 | 98.0 | -171.64 | -167.22 | 4.43 | 0.53 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 225.0 | 807.6 | -91.19 | -96.98 | 5.79 | 1.19 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 225.0 | 1779.6 | -39.60 | -45.89 | 6.29 | 2.74 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 807.6 | 98.0 | -323.02 | -316.55 | 6.48 | 0.41 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 807.6 | 807.6 | -234.36 | -238.29 | 3.93 | 0.33 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 807.6 | 1779.6 | -181.43 | -186.21 | 4.78 | 0.51 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 98.0 | -483.49 | -476.18 | 7.31 | 0.31 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 807.6 | -388.57 | -391.02 | 2.46 | 0.13 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -332.79 | -333.49 | 0.71 | 0.04 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 42.7 | - | 134.72 | 127.53 | 7.19 | 1.13 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 225.0 | - | 186.40 | 201.05 | 14.66 | 1.46 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 807.6 | - | 325.21 | 334.65 | 9.44 | 0.56 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 1779.6 | - | 431.84 | 440.08 | 8.24 | 0.37 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 42.7 | - | 109.98 | 104.64 | 5.34 | 1.02 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 225.0 | - | 209.47 | 227.67 | 18.20 | 1.60 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 807.6 | - | 428.80 | 442.35 | 13.55 | 0.61 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 1779.6 | - | 626.78 | 637.47 | 10.69 | 0.34 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 42.7 | 98.0 | 106.69 | 88.55 | 18.14 | 4.10 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 42.7 | 807.6 | -54.94 | -60.66 | 5.72 | 1.89 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 42.7 | 1779.6 | -156.47 | -161.17 | 4.70 | 0.58 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 225.0 | 98.0 | 183.10 | 175.28 | 7.83 | 0.89 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 225.0 | 807.6 | 21.17 | 23.39 | 2.22 | 1.11 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 225.0 | 1779.6 | -81.90 | -78.89 | 3.01 | 0.76 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 98.0 | 356.88 | 349.75 | 7.14 | 0.41 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 807.6 | 196.71 | 199.59 | 2.88 | 0.29 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 1779.6 | 91.77 | 95.46 | 3.69 | 0.77 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 98.0 | 538.28 | 528.67 | 9.62 | 0.36 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 807.6 | 380.04 | 383.76 | 3.72 | 0.19 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 1779.6 | 277.05 | 281.51 | 4.46 | 0.32 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 42.7 | - | 84.72 | 86.72 | 2.00 | 0.46 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 225.0 | - | 159.83 | 172.42 | 12.58 | 1.46 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 807.6 | - | 307.92 | 316.27 | 8.35 | 0.53 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 1779.6 | - | 450.17 | 452.95 | 2.78 | 0.12 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 98.0 | -59.53 | -52.25 | 7.28 | 2.79 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 807.6 | -27.27 | -27.29 | 0.01 | 0.01 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 1779.6 | -13.89 | -13.61 | 0.28 | 0.14 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 225.0 | 98.0 | -117.59 | -114.29 | 3.30 | 0.58 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 225.0 | 807.6 | -75.61 | -78.64 | 3.03 | 0.77 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 225.0 | 1779.6 | -61.06 | -67.77 | 6.71 | 1.98 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 807.6 | 98.0 | -239.02 | -232.58 | 6.44 | 0.55 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 807.6 | 807.6 | -175.91 | -177.28 | 1.37 | 0.15 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 807.6 | 1779.6 | -155.24 | -151.93 | 3.31 | 0.44 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 98.0 | -359.07 | -350.10 | 8.96 | 0.51 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 807.6 | -284.81 | -283.40 | 1.41 | 0.10 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 1779.6 | -256.61 | -257.27 | 0.66 | 0.05 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 98.0 | -23.65 | -8.64 | 15.01 | 7.51 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 807.6 | 103.96 | 108.21 | 4.25 | 0.79 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 1779.6 | 173.53 | 176.27 | 2.74 | 0.31 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 225.0 | 98.0 | -73.39 | -69.00 | 4.38 | 1.27 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 225.0 | 807.6 | 56.85 | 56.11 | 0.73 | 0.26 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 225.0 | 1779.6 | 131.85 | 131.78 | 0.07 | 0.01 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 98.0 | -165.98 | -168.66 | 2.67 | 0.32 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 807.6 | -40.41 | -40.28 | 0.13 | 0.06 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 1779.6 | 44.43 | 44.32 | 0.10 | 0.05 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 98.0 | -238.68 | -242.80 | 4.12 | 0.34 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 807.6 | -129.27 | -128.91 | 0.36 | 0.06 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 1779.6 | -40.26 | -40.14 | 0.12 | 0.06 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 98.0 | 97.64 | 75.75 | 21.90 | 5.78 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 807.6 | 57.89 | 58.01 | 0.12 | 0.04 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 1779.6 | 62.45 | 63.99 | 1.54 | 0.48 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 225.0 | 98.0 | 158.35 | 144.54 | 13.81 | 1.91 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 225.0 | 807.6 | 110.62 | 115.23 | 4.61 | 0.80 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 225.0 | 1779.6 | 113.73 | 120.82 | 7.09 | 1.17 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 98.0 | 289.39 | 274.12 | 15.27 | 1.11 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 807.6 | 225.12 | 228.16 | 3.05 | 0.27 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 1779.6 | 223.46 | 228.73 | 5.27 | 0.46 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 98.0 | 420.93 | 403.19 | 17.73 | 0.88 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 807.6 | 345.92 | 346.52 | 0.60 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 1779.6 | 340.88 | 345.47 | 4.59 | 0.27 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 42.7 | - | 106.64 | 100.99 | 5.65 | 1.12 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 225.0 | - | 175.37 | 191.56 | 16.19 | 1.69 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 807.6 | - | 333.87 | 342.04 | 8.17 | 0.48 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 1779.6 | - | 467.11 | 474.73 | 7.62 | 0.32 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 42.7 | 98.0 | 38.78 | 27.96 | 10.82 | 5.41 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 42.7 | 807.6 | -80.84 | -85.52 | 4.68 | 1.09 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 42.7 | 1779.6 | -149.93 | -152.60 | 2.67 | 0.35 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 225.0 | 98.0 | 90.62 | 86.94 | 3.68 | 0.85 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 225.0 | 807.6 | -28.92 | -26.21 | 2.71 | 1.35 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 225.0 | 1779.6 | -101.13 | -97.32 | 3.81 | 0.78 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 807.6 | 98.0 | 192.41 | 186.54 | 5.87 | 0.63 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 807.6 | 807.6 | 74.05 | 76.30 | 2.25 | 0.59 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 807.6 | 1779.6 | -1.44 | 2.27 | 3.71 | 1.85 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 98.0 | 279.22 | 269.32 | 9.90 | 0.74 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 807.6 | 160.64 | 161.49 | 0.86 | 0.11 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 1779.6 | 84.41 | 87.39 | 2.98 | 0.68 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 42.7 | 98.0 | -93.58 | -86.97 | 6.61 | 1.52 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 42.7 | 807.6 | -56.80 | -57.00 | 0.19 | 0.07 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 42.7 | 1779.6 | -36.18 | -36.20 | 0.02 | 0.01 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 225.0 | 98.0 | -146.67 | -145.99 | 0.68 | 0.09 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 225.0 | 807.6 | -109.47 | -116.78 | 7.30 | 1.25 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 225.0 | 1779.6 | -89.06 | -95.88 | 6.83 | 1.42 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 807.6 | 98.0 | -249.13 | -244.61 | 4.52 | 0.37 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 807.6 | 807.6 | -209.09 | -213.23 | 4.14 | 0.39 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 807.6 | 1779.6 | -189.92 | -191.97 | 2.05 | 0.21 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 1779.6 | 98.0 | -348.38 | -341.91 | 6.47 | 0.38 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 1779.6 | 807.6 | -303.42 | -306.09 | 2.67 | 0.17 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 1779.6 | 1779.6 | -284.88 | -288.31 | 3.42 | 0.24 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 98.0 | -23.74 | -11.36 | 12.37 | 6.19 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 807.6 | 108.75 | 112.43 | 3.68 | 0.66 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 1779.6 | 185.96 | 189.89 | 3.93 | 0.41 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 225.0 | 98.0 | -72.54 | -67.15 | 5.39 | 1.61 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 225.0 | 807.6 | 61.59 | 62.03 | 0.44 | 0.14 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 225.0 | 1779.6 | 139.23 | 135.08 | 4.15 | 0.61 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 807.6 | 98.0 | -159.23 | -148.95 | 10.27 | 1.38 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 807.6 | 807.6 | -19.79 | -15.95 | 3.84 | 1.92 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 807.6 | 1779.6 | 59.76 | 60.13 | 0.38 | 0.12 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 98.0 | -230.64 | -219.10 | 11.54 | 1.05 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 807.6 | -85.05 | -83.06 | 2.00 | 0.48 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 1779.6 | -2.64 | -2.07 | 0.56 | 0.28 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 42.7 | 98.0 | 105.98 | 94.14 | 11.84 | 2.52 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 42.7 | 807.6 | 132.18 | 130.73 | 1.45 | 0.22 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 42.7 | 1779.6 | 207.55 | 202.29 | 5.27 | 0.52 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 225.0 | 98.0 | 156.81 | 151.89 | 4.92 | 0.65 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 225.0 | 807.6 | 169.03 | 171.60 | 2.57 | 0.30 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 225.0 | 1779.6 | 226.58 | 223.34 | 3.24 | 0.29 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 807.6 | 98.0 | 256.07 | 249.54 | 6.53 | 0.52 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 807.6 | 807.6 | 245.94 | 247.03 | 1.09 | 0.09 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 807.6 | 1779.6 | 278.29 | 276.21 | 2.08 | 0.15 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 1779.6 | 98.0 | 353.65 | 346.28 | 7.37 | 0.43 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 1779.6 | 807.6 | 327.59 | 328.13 | 0.54 | 0.03 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 1779.6 | 1779.6 | 344.43 | 343.30 | 1.14 | 0.07 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 98.0 | 31.04 | 18.53 | 12.51 | 6.25 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 807.6 | -98.91 | -103.03 | 4.12 | 0.80 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 1779.6 | -169.80 | -172.89 | 3.10 | 0.36 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 225.0 | 98.0 | 78.98 | 73.24 | 5.74 | 1.57 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 225.0 | 807.6 | -53.54 | -50.77 | 2.77 | 1.09 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 225.0 | 1779.6 | -126.68 | -123.53 | 3.15 | 0.51 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 98.0 | 164.81 | 154.63 | 10.18 | 1.32 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 807.6 | 25.62 | 24.58 | 1.04 | 0.52 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 1779.6 | -51.82 | -51.82 | 0.00 | 0.00 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 98.0 | 236.03 | 224.13 | 11.90 | 1.06 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 807.6 | 89.98 | 87.77 | 2.21 | 0.50 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 1779.6 | 8.64 | 7.76 | 0.88 | 0.44 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 42.7 | - | 90.67 | 88.32 | 2.35 | 0.53 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 225.0 | - | 162.18 | 175.24 | 13.06 | 1.49 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 807.6 | - | 318.61 | 328.30 | 9.69 | 0.59 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 1779.6 | - | 456.33 | 464.26 | 7.92 | 0.34 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 42.7 | 98.0 | -85.37 | -79.74 | 5.63 | 1.41 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 42.7 | 807.6 | -50.92 | -51.01 | 0.09 | 0.03 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 42.7 | 1779.6 | -35.52 | -35.70 | 0.18 | 0.09 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 225.0 | 98.0 | -133.57 | -134.59 | 1.03 | 0.15 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 225.0 | 807.6 | -98.65 | -104.58 | 5.94 | 1.14 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 225.0 | 1779.6 | -83.10 | -90.61 | 7.51 | 1.66 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 807.6 | 98.0 | -218.96 | -215.17 | 3.79 | 0.35 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 807.6 | 807.6 | -181.25 | -185.19 | 3.94 | 0.43 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 807.6 | 1779.6 | -166.07 | -169.48 | 3.40 | 0.40 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 1779.6 | 98.0 | -289.49 | -283.78 | 5.71 | 0.40 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 1779.6 | 807.6 | -247.01 | -249.65 | 2.64 | 0.21 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 1779.6 | 1779.6 | -231.81 | -234.97 | 3.16 | 0.27 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 42.7 | 98.0 | 97.32 | 87.25 | 10.06 | 2.31 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 42.7 | 807.6 | 113.82 | 112.05 | 1.76 | 0.31 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 42.7 | 1779.6 | 179.61 | 174.79 | 4.82 | 0.55 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 225.0 | 98.0 | 143.54 | 140.97 | 2.57 | 0.36 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 225.0 | 807.6 | 148.64 | 152.04 | 3.40 | 0.45 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 225.0 | 1779.6 | 199.00 | 197.32 | 1.68 | 0.17 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 807.6 | 98.0 | 226.43 | 220.69 | 5.75 | 0.52 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 807.6 | 807.6 | 213.97 | 215.11 | 1.13 | 0.11 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 807.6 | 1779.6 | 243.52 | 242.13 | 1.39 | 0.12 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 1779.6 | 98.0 | 295.89 | 288.96 | 6.93 | 0.48 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 1779.6 | 807.6 | 270.89 | 271.27 | 0.38 | 0.03 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 1779.6 | 1779.6 | 288.33 | 286.95 | 1.38 | 0.10 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 42.7 | - | 94.03 | 93.66 | 0.37 | 0.08 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 225.0 | - | 185.68 | 203.06 | 17.38 | 1.71 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 807.6 | - | 351.84 | 362.53 | 10.69 | 0.59 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 1779.6 | - | 486.12 | 494.36 | 8.24 | 0.33 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 98.0 | -21.17 | -38.40 | 17.23 | 8.62 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -163.62 | -169.03 | 5.41 | 0.64 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | -246.21 | -251.28 | 5.07 | 0.40 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 225.0 | 98.0 | 7.77 | -1.85 | 9.62 | 4.81 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 225.0 | 807.6 | -130.30 | -131.30 | 0.99 | 0.15 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 225.0 | 1779.6 | -213.80 | -214.88 | 1.09 | 0.10 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 98.0 | 71.12 | 59.67 | 11.45 | 3.84 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 807.6 | -66.37 | -69.65 | 3.28 | 0.94 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | -150.37 | -152.84 | 2.46 | 0.32 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 98.0 | 134.21 | 122.24 | 11.97 | 1.96 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | -3.36 | -7.49 | 4.13 | 2.07 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -87.19 | -90.61 | 3.42 | 0.75 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 98.0 | 52.05 | 64.24 | 12.19 | 3.80 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 807.6 | 193.18 | 197.23 | 4.05 | 0.41 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 279.42 | 281.99 | 2.57 | 0.18 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 225.0 | 98.0 | 14.40 | 22.30 | 7.91 | 3.95 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 225.0 | 807.6 | 154.06 | 153.48 | 0.58 | 0.08 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 225.0 | 1779.6 | 239.60 | 237.87 | 1.73 | 0.15 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 98.0 | -53.95 | -43.18 | 10.77 | 4.99 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 807.6 | 84.71 | 86.78 | 2.08 | 0.48 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 1779.6 | 169.38 | 170.31 | 0.94 | 0.11 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 98.0 | -119.58 | -107.99 | 11.58 | 2.15 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 807.6 | 18.81 | 22.35 | 3.54 | 1.77 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 103.12 | 105.66 | 2.55 | 0.48 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 42.7 | 98.0 | -60.44 | -46.28 | 14.16 | 6.12 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 42.7 | 807.6 | 73.33 | 77.63 | 4.30 | 1.11 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 42.7 | 1779.6 | 144.18 | 146.45 | 2.27 | 0.31 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 225.0 | 98.0 | -112.77 | -104.81 | 7.96 | 1.52 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 225.0 | 807.6 | 21.73 | 19.66 | 2.07 | 1.04 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 225.0 | 1779.6 | 93.47 | 89.71 | 3.76 | 0.84 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 98.0 | -213.71 | -202.87 | 10.84 | 1.07 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 807.6 | -76.53 | -75.22 | 1.30 | 0.35 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 1779.6 | -2.12 | -2.06 | 0.06 | 0.03 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 98.0 | -312.13 | -300.40 | 11.73 | 0.78 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 807.6 | -170.87 | -167.95 | 2.92 | 0.35 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 1779.6 | -93.37 | -92.85 | 0.52 | 0.11 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 42.7 | - | 107.09 | 95.66 | 11.43 | 2.39 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 225.0 | - | 165.17 | 178.62 | 13.45 | 1.51 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 807.6 | - | 316.68 | 325.60 | 8.92 | 0.55 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 1779.6 | - | 450.36 | 457.68 | 7.32 | 0.32 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 42.7 | 98.0 | 73.53 | 57.97 | 15.57 | 5.37 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 42.7 | 807.6 | -65.36 | -70.50 | 5.14 | 1.46 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 42.7 | 1779.6 | -134.36 | -137.19 | 2.83 | 0.41 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 225.0 | 98.0 | 123.44 | 114.11 | 9.33 | 1.64 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 225.0 | 807.6 | -14.92 | -13.68 | 1.23 | 0.62 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 225.0 | 1779.6 | -85.42 | -82.44 | 2.99 | 0.72 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 98.0 | 221.31 | 209.58 | 11.73 | 1.12 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 807.6 | 81.81 | 80.38 | 1.43 | 0.36 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 1779.6 | 7.86 | 7.82 | 0.04 | 0.02 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 98.0 | 318.10 | 305.92 | 12.18 | 0.80 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 807.6 | 175.27 | 172.79 | 2.48 | 0.29 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 1779.6 | 97.83 | 96.87 | 0.96 | 0.20 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 42.7 | - | 119.48 | 119.85 | 0.37 | 0.06 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 225.0 | - | 168.96 | 175.53 | 6.57 | 0.75 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 807.6 | - | 292.25 | 299.60 | 7.35 | 0.49 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 1779.6 | - | 412.10 | 418.34 | 6.23 | 0.30 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 42.7 | - | 140.19 | 135.64 | 4.55 | 0.67 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 225.0 | - | 172.15 | 180.20 | 8.06 | 0.89 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 807.6 | - | 268.12 | 274.55 | 6.43 | 0.47 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 1779.6 | - | 346.57 | 352.57 | 6.00 | 0.34 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 98.0 | -52.76 | -49.47 | 3.29 | 1.33 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 807.6 | -17.99 | -18.06 | 0.07 | 0.03 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 1779.6 | 7.25 | 7.42 | 0.17 | 0.09 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 225.0 | 98.0 | -94.18 | -99.82 | 5.64 | 1.13 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 225.0 | 807.6 | -63.87 | -70.65 | 6.78 | 1.92 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 225.0 | 1779.6 | -38.81 | -45.35 | 6.53 | 2.88 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 807.6 | 98.0 | -162.86 | -169.34 | 6.49 | 0.77 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 807.6 | 807.6 | -150.74 | -155.06 | 4.33 | 0.56 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 807.6 | 1779.6 | -127.60 | -131.46 | 3.86 | 0.59 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 98.0 | -214.16 | -220.03 | 5.87 | 0.53 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 807.6 | -227.84 | -233.88 | 6.04 | 0.52 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 1779.6 | -210.16 | -214.01 | 3.86 | 0.36 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 98.0 | -20.29 | -10.72 | 9.57 | 4.79 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 807.6 | 66.92 | 69.55 | 2.63 | 0.76 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 1779.6 | 122.06 | 124.00 | 1.94 | 0.31 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 225.0 | 98.0 | -71.18 | -71.40 | 0.23 | 0.06 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 225.0 | 807.6 | 11.88 | 7.03 | 4.85 | 2.42 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 225.0 | 1779.6 | 66.96 | 61.95 | 5.01 | 1.62 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 807.6 | 98.0 | -161.37 | -165.23 | 3.86 | 0.47 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 807.6 | 807.6 | -100.52 | -104.71 | 4.18 | 0.80 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 807.6 | 1779.6 | -49.52 | -53.53 | 4.01 | 1.50 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 98.0 | -235.85 | -246.56 | 10.72 | 0.87 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 807.6 | -210.23 | -215.53 | 5.30 | 0.49 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 1779.6 | -169.38 | -174.29 | 4.91 | 0.56 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 42.7 | 98.0 | 128.83 | 114.03 | 14.80 | 2.60 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 42.7 | 807.6 | 62.41 | 61.35 | 1.06 | 0.34 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 42.7 | 1779.6 | 28.16 | 26.95 | 1.21 | 0.60 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 225.0 | 98.0 | 185.33 | 178.52 | 6.81 | 0.76 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 225.0 | 807.6 | 113.64 | 119.07 | 5.43 | 0.91 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 225.0 | 1779.6 | 77.28 | 82.56 | 5.28 | 1.28 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 807.6 | 98.0 | 303.03 | 294.35 | 8.68 | 0.59 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 807.6 | 807.6 | 218.13 | 220.15 | 2.01 | 0.18 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 807.6 | 1779.6 | 176.09 | 178.06 | 1.97 | 0.22 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 1779.6 | 98.0 | 418.33 | 408.31 | 10.02 | 0.49 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 1779.6 | 807.6 | 321.31 | 322.50 | 1.19 | 0.07 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 1779.6 | 1779.6 | 273.58 | 274.66 | 1.08 | 0.08 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 42.7 | - | 114.23 | 111.45 | 2.79 | 0.50 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 225.0 | - | 184.44 | 196.61 | 12.17 | 1.24 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 807.6 | - | 343.37 | 351.31 | 7.94 | 0.45 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 1779.6 | - | 505.25 | 512.51 | 7.26 | 0.28 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 98.0 | 136.74 | 123.21 | 13.53 | 2.20 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 70.78 | 70.97 | 0.19 | 0.05 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | 36.80 | 36.82 | 0.03 | 0.01 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 225.0 | 98.0 | 189.88 | 180.23 | 9.65 | 1.07 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 225.0 | 807.6 | 120.72 | 124.14 | 3.42 | 0.55 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 225.0 | 1779.6 | 85.70 | 89.01 | 3.31 | 0.74 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 98.0 | 312.29 | 301.58 | 10.71 | 0.71 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 807.6 | 234.88 | 235.77 | 0.89 | 0.08 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | 196.85 | 197.63 | 0.78 | 0.08 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 98.0 | 460.36 | 449.91 | 10.45 | 0.46 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 376.05 | 377.01 | 0.96 | 0.05 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 335.25 | 336.18 | 0.93 | 0.06 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 42.7 | 98.0 | -110.06 | -101.21 | 8.85 | 1.75 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 42.7 | 807.6 | -58.92 | -59.43 | 0.52 | 0.17 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 42.7 | 1779.6 | -30.53 | -31.32 | 0.79 | 0.39 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 225.0 | 98.0 | -161.11 | -155.73 | 5.39 | 0.69 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 225.0 | 807.6 | -107.55 | -109.37 | 1.82 | 0.33 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 225.0 | 1779.6 | -78.84 | -82.45 | 3.61 | 0.88 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 807.6 | 98.0 | -275.30 | -267.65 | 7.65 | 0.57 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 807.6 | 807.6 | -216.87 | -218.29 | 1.43 | 0.13 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 807.6 | 1779.6 | -187.43 | -189.23 | 1.79 | 0.19 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 98.0 | -409.75 | -402.30 | 7.45 | 0.37 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 807.6 | -350.25 | -351.07 | 0.83 | 0.05 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -321.22 | -323.06 | 1.85 | 0.11 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 42.7 | 98.0 | 110.27 | 94.61 | 15.66 | 3.31 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 42.7 | 807.6 | 0.37 | -3.46 | 3.83 | 1.91 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 42.7 | 1779.6 | -64.58 | -67.61 | 3.03 | 0.90 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 225.0 | 98.0 | 173.29 | 166.82 | 6.47 | 0.78 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 225.0 | 807.6 | 63.35 | 67.78 | 4.42 | 1.31 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 225.0 | 1779.6 | -2.88 | 1.72 | 4.60 | 2.30 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 98.0 | 307.52 | 298.66 | 8.86 | 0.59 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 807.6 | 198.80 | 201.84 | 3.04 | 0.30 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 1779.6 | 132.02 | 135.39 | 3.37 | 0.50 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 98.0 | 445.05 | 433.56 | 11.49 | 0.53 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 807.6 | 336.14 | 339.13 | 2.98 | 0.18 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 1779.6 | 271.78 | 275.32 | 3.53 | 0.26 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 42.7 | - | 82.80 | 85.54 | 2.74 | 0.64 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 225.0 | - | 136.99 | 146.46 | 9.47 | 1.29 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 807.6 | - | 240.23 | 245.24 | 5.01 | 0.41 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 1779.6 | - | 341.71 | 345.54 | 3.84 | 0.22 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 42.7 | - | 106.78 | 104.45 | 2.33 | 0.45 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 225.0 | - | 158.69 | 168.33 | 9.63 | 1.14 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 807.6 | - | 272.94 | 279.32 | 6.38 | 0.46 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 1779.6 | - | 380.85 | 386.71 | 5.86 | 0.30 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 42.7 | 98.0 | -64.57 | -57.28 | 7.29 | 2.54 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 42.7 | 807.6 | -59.55 | -60.91 | 1.36 | 0.45 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 42.7 | 1779.6 | -75.24 | -76.60 | 1.36 | 0.35 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 225.0 | 98.0 | -105.83 | -101.37 | 4.46 | 0.88 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 225.0 | 807.6 | -91.76 | -93.94 | 2.18 | 0.46 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 225.0 | 1779.6 | -105.10 | -107.97 | 2.87 | 0.53 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 807.6 | 98.0 | -188.37 | -180.01 | 8.36 | 0.93 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 807.6 | 807.6 | -160.66 | -161.52 | 0.86 | 0.11 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 807.6 | 1779.6 | -169.33 | -169.45 | 0.13 | 0.02 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 1779.6 | 98.0 | -274.24 | -264.82 | 9.43 | 0.71 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 1779.6 | 807.6 | -244.34 | -245.76 | 1.42 | 0.12 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 1779.6 | 1779.6 | -253.58 | -255.95 | 2.37 | 0.19 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 98.0 | -31.42 | -17.33 | 14.09 | 7.05 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 807.6 | 53.65 | 56.04 | 2.39 | 0.85 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 1779.6 | 86.70 | 88.62 | 1.91 | 0.43 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 225.0 | 98.0 | -65.29 | -59.13 | 6.16 | 2.08 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 225.0 | 807.6 | 22.03 | 21.51 | 0.52 | 0.26 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 225.0 | 1779.6 | 61.03 | 62.17 | 1.14 | 0.37 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 807.6 | 98.0 | -119.31 | -118.37 | 0.94 | 0.16 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 807.6 | 807.6 | -35.86 | -36.20 | 0.34 | 0.17 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 807.6 | 1779.6 | 14.06 | 16.17 | 2.11 | 1.05 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 98.0 | -160.76 | -162.51 | 1.75 | 0.22 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 807.6 | -85.53 | -86.26 | 0.73 | 0.17 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 1779.6 | -28.72 | -27.49 | 1.22 | 0.61 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 42.7 | 98.0 | 105.85 | 88.04 | 17.81 | 4.04 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 42.7 | 807.6 | 98.59 | 100.93 | 2.34 | 0.46 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 42.7 | 1779.6 | 123.86 | 126.07 | 2.21 | 0.35 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 225.0 | 98.0 | 149.52 | 137.02 | 12.50 | 1.82 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 225.0 | 807.6 | 136.19 | 140.81 | 4.62 | 0.66 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 225.0 | 1779.6 | 158.54 | 162.48 | 3.94 | 0.49 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 807.6 | 98.0 | 239.12 | 223.20 | 15.92 | 1.43 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 807.6 | 807.6 | 215.48 | 218.41 | 2.93 | 0.27 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 807.6 | 1779.6 | 233.11 | 235.91 | 2.80 | 0.24 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 1779.6 | 98.0 | 331.97 | 314.06 | 17.91 | 1.14 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 1779.6 | 807.6 | 302.54 | 305.29 | 2.75 | 0.18 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 1779.6 | 1779.6 | 320.20 | 323.97 | 3.77 | 0.23 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 98.0 | 47.72 | 38.74 | 8.98 | 4.49 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 807.6 | -25.06 | -26.35 | 1.29 | 0.65 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 1779.6 | -66.07 | -67.91 | 1.84 | 0.54 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 225.0 | 98.0 | 82.45 | 78.14 | 4.31 | 1.10 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 225.0 | 807.6 | 9.14 | 12.89 | 3.76 | 1.88 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 225.0 | 1779.6 | -36.00 | -34.05 | 1.95 | 0.98 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 98.0 | 143.24 | 135.90 | 7.34 | 1.08 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 807.6 | 68.38 | 69.83 | 1.45 | 0.42 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 1779.6 | 16.19 | 16.25 | 0.06 | 0.03 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 98.0 | 196.22 | 186.82 | 9.40 | 1.01 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 807.6 | 116.72 | 118.16 | 1.44 | 0.24 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 1779.6 | 58.68 | 58.86 | 0.18 | 0.06 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 42.7 | 98.0 | -97.04 | -90.61 | 6.43 | 1.42 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 42.7 | 807.6 | -68.75 | -70.71 | 1.96 | 0.55 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 42.7 | 1779.6 | -49.60 | -51.17 | 1.57 | 0.61 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 225.0 | 98.0 | -136.23 | -133.89 | 2.34 | 0.35 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 225.0 | 807.6 | -106.46 | -112.67 | 6.21 | 1.10 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 225.0 | 1779.6 | -87.37 | -93.63 | 6.26 | 1.34 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 807.6 | 98.0 | -206.45 | -200.89 | 5.56 | 0.55 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 807.6 | 807.6 | -172.29 | -174.95 | 2.66 | 0.30 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 807.6 | 1779.6 | -153.29 | -156.47 | 3.18 | 0.41 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 1779.6 | 98.0 | -274.11 | -267.47 | 6.64 | 0.50 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 1779.6 | 807.6 | -234.50 | -236.08 | 1.59 | 0.13 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 1779.6 | 1779.6 | -214.28 | -216.61 | 2.33 | 0.21 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 98.0 | -31.38 | -19.48 | 11.90 | 5.95 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 807.6 | 76.32 | 78.66 | 2.34 | 0.59 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 1779.6 | 143.49 | 144.86 | 1.37 | 0.19 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 225.0 | 98.0 | -67.57 | -60.66 | 6.91 | 2.28 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 225.0 | 807.6 | 42.07 | 39.49 | 2.58 | 1.29 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 225.0 | 1779.6 | 110.10 | 106.98 | 3.12 | 0.58 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 98.0 | -128.07 | -117.34 | 10.74 | 1.83 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 807.6 | -13.29 | -12.67 | 0.62 | 0.31 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 1779.6 | 57.18 | 57.08 | 0.10 | 0.04 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 98.0 | -176.14 | -164.15 | 11.99 | 1.46 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 807.6 | -56.39 | -54.11 | 2.28 | 0.84 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 1779.6 | 16.90 | 17.43 | 0.53 | 0.27 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 42.7 | 98.0 | 106.88 | 96.63 | 10.25 | 2.12 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 42.7 | 807.6 | 130.39 | 127.69 | 2.70 | 0.42 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 42.7 | 1779.6 | 204.36 | 194.75 | 9.60 | 0.99 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 225.0 | 98.0 | 144.51 | 139.13 | 5.38 | 0.77 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 225.0 | 807.6 | 155.82 | 156.13 | 0.31 | 0.04 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 225.0 | 1779.6 | 213.29 | 206.40 | 6.89 | 0.67 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 807.6 | 98.0 | 212.76 | 205.47 | 7.29 | 0.71 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 807.6 | 807.6 | 205.00 | 203.60 | 1.40 | 0.14 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 807.6 | 1779.6 | 238.66 | 232.22 | 6.44 | 0.55 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 1779.6 | 98.0 | 280.66 | 271.95 | 8.71 | 0.64 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 1779.6 | 807.6 | 256.85 | 255.23 | 1.62 | 0.13 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 1779.6 | 1779.6 | 273.45 | 268.73 | 4.72 | 0.35 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 98.0 | 37.65 | 25.38 | 12.27 | 6.14 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 807.6 | -69.25 | -71.90 | 2.65 | 0.74 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 1779.6 | -131.97 | -134.12 | 2.15 | 0.32 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 225.0 | 98.0 | 73.35 | 65.85 | 7.51 | 2.28 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 225.0 | 807.6 | -36.05 | -34.00 | 2.06 | 1.03 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 225.0 | 1779.6 | -100.95 | -98.71 | 2.24 | 0.45 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 98.0 | 133.03 | 121.99 | 11.04 | 1.81 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 807.6 | 18.08 | 17.01 | 1.07 | 0.53 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 1779.6 | -50.86 | -51.40 | 0.54 | 0.21 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 98.0 | 181.02 | 168.92 | 12.09 | 1.43 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 807.6 | 60.61 | 58.77 | 1.84 | 0.63 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 1779.6 | -11.91 | -12.90 | 0.99 | 0.50 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 42.7 | - | 87.37 | 86.80 | 0.56 | 0.13 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 225.0 | - | 135.93 | 145.64 | 9.71 | 1.33 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 807.6 | - | 230.41 | 237.42 | 7.01 | 0.59 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 1779.6 | - | 297.79 | 303.65 | 5.87 | 0.39 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 42.7 | 98.0 | -94.83 | -88.08 | 6.75 | 1.53 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 42.7 | 807.6 | -90.35 | -91.43 | 1.08 | 0.24 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 42.7 | 1779.6 | -106.11 | -107.29 | 1.18 | 0.22 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 225.0 | 98.0 | -130.27 | -128.46 | 1.81 | 0.28 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 225.0 | 807.6 | -124.53 | -130.66 | 6.13 | 0.94 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 225.0 | 1779.6 | -140.10 | -144.02 | 3.93 | 0.55 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 807.6 | 98.0 | -189.00 | -183.67 | 5.34 | 0.58 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 807.6 | 807.6 | -179.21 | -181.94 | 2.73 | 0.30 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 807.6 | 1779.6 | -194.08 | -195.82 | 1.74 | 0.18 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 1779.6 | 98.0 | -236.48 | -229.98 | 6.50 | 0.57 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 1779.6 | 807.6 | -221.71 | -223.18 | 1.47 | 0.13 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 1779.6 | 1779.6 | -235.05 | -237.18 | 2.13 | 0.18 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 42.7 | 98.0 | 104.81 | 94.42 | 10.39 | 2.20 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 42.7 | 807.6 | 146.20 | 143.69 | 2.51 | 0.35 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 42.7 | 1779.6 | 246.55 | 239.11 | 7.43 | 0.62 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 225.0 | 98.0 | 138.79 | 134.16 | 4.63 | 0.69 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 225.0 | 807.6 | 170.13 | 171.08 | 0.95 | 0.11 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 225.0 | 1779.6 | 255.85 | 250.37 | 5.48 | 0.44 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 807.6 | 98.0 | 195.79 | 188.84 | 6.95 | 0.74 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 807.6 | 807.6 | 211.15 | 210.28 | 0.88 | 0.08 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 807.6 | 1779.6 | 275.95 | 270.90 | 5.05 | 0.37 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 1779.6 | 98.0 | 242.52 | 234.88 | 7.64 | 0.65 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 1779.6 | 807.6 | 246.09 | 244.24 | 1.85 | 0.15 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 1779.6 | 1779.6 | 297.22 | 291.77 | 5.45 | 0.37 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 42.7 | - | 92.36 | 92.94 | 0.58 | 0.13 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 225.0 | - | 160.57 | 174.61 | 14.03 | 1.61 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 807.6 | - | 279.91 | 287.52 | 7.62 | 0.53 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 1779.6 | - | 384.37 | 390.80 | 6.43 | 0.33 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 98.0 | -21.48 | -35.89 | 14.41 | 7.20 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -117.21 | -120.99 | 3.79 | 0.63 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | -161.28 | -164.50 | 3.22 | 0.39 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 225.0 | 98.0 | -3.52 | -15.36 | 11.84 | 5.92 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 225.0 | 807.6 | -95.86 | -97.96 | 2.10 | 0.43 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 225.0 | 1779.6 | -140.10 | -142.20 | 2.10 | 0.29 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 98.0 | 34.39 | 21.95 | 12.44 | 6.22 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 807.6 | -57.20 | -60.11 | 2.91 | 0.97 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | -101.91 | -104.42 | 2.52 | 0.48 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 98.0 | 78.94 | 67.28 | 11.66 | 3.47 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | -12.00 | -13.86 | 1.85 | 0.93 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -56.31 | -57.43 | 1.12 | 0.39 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 98.0 | 47.60 | 59.30 | 11.70 | 3.94 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 807.6 | 140.60 | 142.50 | 1.91 | 0.27 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 184.95 | 186.10 | 1.15 | 0.12 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 225.0 | 98.0 | 23.90 | 34.37 | 10.47 | 5.24 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 225.0 | 807.6 | 116.35 | 117.09 | 0.74 | 0.13 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 225.0 | 1779.6 | 160.75 | 167.13 | 6.38 | 0.76 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 807.6 | 98.0 | -17.83 | -5.83 | 11.99 | 6.00 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 807.6 | 807.6 | 74.16 | 76.47 | 2.31 | 0.61 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 807.6 | 1779.6 | 118.83 | 120.65 | 1.82 | 0.30 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 98.0 | -62.30 | -50.79 | 11.51 | 4.53 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 807.6 | 29.20 | 30.94 | 1.75 | 0.87 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 73.71 | 74.85 | 1.14 | 0.31 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 42.7 | 98.0 | -70.52 | -57.57 | 12.94 | 4.50 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 42.7 | 807.6 | 19.80 | 21.98 | 2.18 | 1.09 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 42.7 | 1779.6 | 53.25 | 53.64 | 0.40 | 0.15 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 225.0 | 98.0 | -109.30 | -100.64 | 8.66 | 1.72 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 225.0 | 807.6 | -18.34 | -20.12 | 1.78 | 0.89 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 225.0 | 1779.6 | 16.16 | 13.04 | 3.12 | 1.56 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 98.0 | -179.03 | -167.59 | 11.44 | 1.37 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 807.6 | -85.91 | -84.76 | 1.15 | 0.27 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 1779.6 | -48.83 | -48.96 | 0.12 | 0.05 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 98.0 | -246.64 | -234.38 | 12.26 | 1.05 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 807.6 | -150.31 | -148.53 | 1.78 | 0.24 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 1779.6 | -110.27 | -109.60 | 0.68 | 0.12 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 42.7 | - | 106.21 | 98.63 | 7.59 | 1.54 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 225.0 | - | 146.46 | 153.61 | 7.15 | 0.93 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 807.6 | - | 264.69 | 270.85 | 6.16 | 0.46 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 1779.6 | - | 388.46 | 393.63 | 5.17 | 0.26 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 42.7 | 98.0 | 80.21 | 66.47 | 13.75 | 4.14 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 42.7 | 807.6 | -13.57 | -16.31 | 2.74 | 1.37 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 42.7 | 1779.6 | -46.17 | -47.32 | 1.15 | 0.49 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 225.0 | 98.0 | 117.50 | 107.99 | 9.51 | 1.76 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 225.0 | 807.6 | 23.82 | 25.09 | 1.27 | 0.63 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 225.0 | 1779.6 | -10.13 | -7.76 | 2.37 | 1.18 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 98.0 | 185.35 | 173.44 | 11.91 | 1.37 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 807.6 | 90.53 | 89.04 | 1.49 | 0.33 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 1779.6 | 53.57 | 53.13 | 0.44 | 0.17 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 98.0 | 252.03 | 240.02 | 12.01 | 1.00 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 807.6 | 154.61 | 152.63 | 1.98 | 0.26 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 1779.6 | 114.42 | 113.35 | 1.07 | 0.19 |
