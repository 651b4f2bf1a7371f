| cell | corner | table | constrained slew (ps) | related slew (ps) | Liberty (ps) | fresh search (ps) | error (ps) | share of bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 42.7 | - | 119.45 | 119.92 | 0.47 | 0.08 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 1779.6 | - | 460.80 | 468.10 | 7.30 | 0.31 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 42.7 | - | 135.55 | 129.11 | 6.44 | 1.00 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 1779.6 | - | 403.82 | 410.87 | 7.05 | 0.34 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 807.6 | -2.59 | -2.40 | 0.19 | 0.10 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 1779.6 | -223.31 | -227.39 | 4.07 | 0.36 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 807.6 | 86.93 | 90.25 | 3.32 | 0.74 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 1779.6 | -183.62 | -188.97 | 5.35 | 0.57 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 807.6 | 45.14 | 44.05 | 1.10 | 0.50 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 1779.6 | 284.93 | 286.21 | 1.28 | 0.09 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 645.8 | -7.56 | -8.16 | 0.60 | 0.30 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 1779.6 | 289.48 | 293.38 | 3.91 | 0.27 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 42.7 | - | 112.05 | 107.29 | 4.76 | 0.89 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 1779.6 | - | 578.10 | 586.51 | 8.42 | 0.29 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 54.43 | 53.81 | 0.63 | 0.23 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 327.58 | 328.33 | 0.75 | 0.05 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 42.7 | 807.6 | -43.19 | -42.85 | 0.34 | 0.16 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -313.99 | -316.04 | 2.04 | 0.13 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 42.7 | - | 81.23 | 84.27 | 3.04 | 0.72 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 1779.6 | - | 377.10 | 377.60 | 0.50 | 0.03 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 42.7 | - | 108.33 | 103.93 | 4.40 | 0.85 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 1779.6 | - | 439.46 | 448.35 | 8.89 | 0.40 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 42.7 | 807.6 | -43.46 | -44.47 | 1.01 | 0.45 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 1779.6 | 1779.6 | -244.66 | -245.92 | 1.26 | 0.10 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 807.6 | 74.38 | 77.86 | 3.48 | 0.89 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 1779.6 | -51.72 | -52.27 | 0.55 | 0.21 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 807.6 | 77.96 | 80.12 | 2.15 | 0.54 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 1779.6 | 323.79 | 327.36 | 3.57 | 0.22 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 42.7 | 807.6 | -47.00 | -49.56 | 2.56 | 1.03 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 1779.6 | 88.69 | 90.30 | 1.61 | 0.36 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 42.7 | 807.6 | -62.30 | -63.17 | 0.87 | 0.28 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 1779.6 | 1779.6 | -240.47 | -243.36 | 2.89 | 0.24 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 807.6 | 95.82 | 98.58 | 2.75 | 0.56 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 1779.6 | 6.62 | 7.46 | 0.83 | 0.42 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 42.7 | 807.6 | 128.79 | 126.93 | 1.86 | 0.29 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 1779.6 | 1779.6 | 300.59 | 297.58 | 3.01 | 0.20 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 807.6 | -87.71 | -90.92 | 3.20 | 0.70 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 1779.6 | -1.46 | -2.35 | 0.89 | 0.45 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 42.7 | - | 87.90 | 87.17 | 0.73 | 0.17 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 1779.6 | - | 362.84 | 369.53 | 6.69 | 0.36 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 645.8 | 34.33 | 34.06 | 0.27 | 0.14 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 1779.6 | -101.39 | -100.69 | 0.70 | 0.14 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 42.7 | 807.6 | -71.55 | -72.27 | 0.72 | 0.20 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 1779.6 | 1779.6 | -241.65 | -243.83 | 2.18 | 0.18 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 645.8 | -27.57 | -27.51 | 0.06 | 0.03 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 1779.6 | 105.50 | 104.39 | 1.12 | 0.21 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 42.7 | 807.6 | 127.18 | 125.53 | 1.65 | 0.26 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 1779.6 | 1779.6 | 296.39 | 294.03 | 2.36 | 0.16 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 28.2 | - | 100.52 | 100.29 | 0.23 | 0.05 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 1779.6 | - | 432.96 | 439.26 | 6.30 | 0.29 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 42.7 | - | 94.65 | 94.75 | 0.10 | 0.02 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 1779.6 | - | 454.82 | 462.28 | 7.47 | 0.32 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -137.33 | -141.83 | 4.50 | 0.63 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -74.18 | -76.18 | 2.00 | 0.53 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 807.6 | 163.81 | 166.48 | 2.67 | 0.32 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 89.35 | 91.05 | 1.70 | 0.37 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 42.7 | - | 182.02 | 183.34 | 1.32 | 0.14 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 1779.6 | - | 763.68 | 777.21 | 13.53 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 42.7 | - | 216.57 | 211.18 | 5.39 | 0.51 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 1779.6 | - | 655.85 | 667.54 | 11.69 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 807.6 | 20.80 | 21.85 | 1.05 | 0.53 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 1779.6 | -340.94 | -347.49 | 6.55 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 807.6 | 161.24 | 167.31 | 6.07 | 0.73 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 1779.6 | -206.56 | -213.87 | 7.30 | 0.68 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 42.7 | 807.6 | 70.58 | 68.37 | 2.21 | 0.65 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 1779.6 | 462.34 | 464.90 | 2.56 | 0.11 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 42.7 | - | 160.34 | 153.42 | 6.93 | 0.90 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 1779.6 | - | 896.57 | 914.08 | 17.51 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 85.87 | 85.49 | 0.38 | 0.09 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 511.40 | 514.39 | 2.99 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 807.6 | -60.69 | -58.73 | 1.96 | 0.67 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -482.18 | -483.99 | 1.81 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 42.7 | 807.6 | -45.47 | -53.21 | 7.73 | 2.91 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 1779.6 | 385.51 | 389.75 | 4.23 | 0.22 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 42.7 | - | 120.27 | 124.03 | 3.75 | 0.61 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 1779.6 | - | 643.75 | 653.49 | 9.73 | 0.30 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 42.7 | - | 157.55 | 150.33 | 7.22 | 0.96 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 1779.6 | - | 680.97 | 707.87 | 26.91 | 0.76 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 42.7 | 807.6 | -40.43 | -41.46 | 1.03 | 0.50 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 1779.6 | 1779.6 | -368.59 | -370.86 | 2.27 | 0.12 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 807.6 | 137.63 | 142.99 | 5.36 | 0.75 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 1779.6 | -80.02 | -80.29 | 0.27 | 0.07 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 807.6 | 73.75 | 73.37 | 0.38 | 0.10 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 1779.6 | 455.98 | 459.57 | 3.59 | 0.16 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 42.7 | 807.6 | -111.65 | -118.09 | 6.44 | 1.09 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 1779.6 | 128.86 | 131.96 | 3.10 | 0.47 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 42.7 | 807.6 | -82.96 | -84.79 | 1.83 | 0.43 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 1779.6 | 1779.6 | -405.55 | -410.63 | 5.08 | 0.25 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 42.7 | 807.6 | 183.43 | 181.33 | 2.10 | 0.23 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 1779.6 | 1779.6 | 495.08 | 492.23 | 2.85 | 0.12 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 807.6 | -129.70 | -136.03 | 6.33 | 0.93 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 1779.6 | 40.11 | 38.71 | 1.40 | 0.70 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 42.7 | - | 129.21 | 130.09 | 0.88 | 0.14 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 1779.6 | - | 653.34 | 665.41 | 12.08 | 0.36 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 807.6 | 146.60 | 152.31 | 5.71 | 0.75 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1779.6 | 2112.6 | 7.74 | 3.77 | 3.97 | 1.99 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 807.6 | 91.45 | 95.86 | 4.41 | 0.92 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 1779.6 | -143.15 | -142.30 | 0.85 | 0.12 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 42.7 | 807.6 | -78.67 | -79.11 | 0.44 | 0.11 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 1779.6 | 1779.6 | -354.81 | -359.69 | 4.88 | 0.27 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 645.8 | -54.98 | -53.74 | 1.24 | 0.46 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 1779.6 | 153.09 | 151.37 | 1.72 | 0.23 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 42.7 | 807.6 | 156.98 | 152.95 | 4.03 | 0.53 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 1779.6 | 1779.6 | 431.98 | 429.89 | 2.09 | 0.10 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 28.2 | - | 162.30 | 159.90 | 2.41 | 0.30 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 1779.6 | - | 658.49 | 669.65 | 11.15 | 0.33 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 42.7 | - | 131.59 | 129.21 | 2.39 | 0.37 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 1779.6 | - | 720.74 | 733.93 | 13.19 | 0.36 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -219.96 | -228.77 | 8.82 | 0.77 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -117.79 | -123.94 | 6.15 | 0.99 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 807.6 | 274.92 | 279.44 | 4.53 | 0.32 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 151.70 | 154.47 | 2.77 | 0.36 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 42.7 | - | 121.30 | 121.16 | 0.14 | 0.02 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 1779.6 | - | 549.49 | 558.30 | 8.81 | 0.32 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 807.6 | 16.69 | 17.37 | 0.68 | 0.34 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 1779.6 | -244.86 | -249.51 | 4.64 | 0.37 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 807.6 | 118.46 | 122.64 | 4.18 | 0.68 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 1779.6 | -166.77 | -172.97 | 6.20 | 0.72 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 807.6 | 28.14 | 26.29 | 1.85 | 0.92 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 1779.6 | 308.80 | 310.83 | 2.03 | 0.13 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 37.59 | 36.32 | 1.27 | 0.63 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 346.90 | 348.47 | 1.56 | 0.09 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 807.6 | -25.85 | -24.96 | 0.90 | 0.45 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -332.79 | -333.49 | 0.71 | 0.04 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 42.7 | - | 134.72 | 127.53 | 7.19 | 1.13 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 1779.6 | - | 431.84 | 440.08 | 8.24 | 0.37 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 42.7 | - | 109.98 | 104.64 | 5.34 | 1.02 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 1779.6 | - | 626.78 | 637.47 | 10.69 | 0.34 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 42.7 | 807.6 | -54.94 | -60.66 | 5.72 | 1.89 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 1779.6 | 277.05 | 281.51 | 4.46 | 0.32 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 42.7 | - | 84.72 | 86.72 | 2.00 | 0.46 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 1779.6 | - | 450.17 | 452.95 | 2.78 | 0.12 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 807.6 | -27.27 | -27.29 | 0.01 | 0.01 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 1779.6 | -256.61 | -257.27 | 0.66 | 0.05 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 807.6 | 103.96 | 108.21 | 4.25 | 0.79 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 1779.6 | -40.26 | -40.14 | 0.12 | 0.06 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 807.6 | 57.89 | 58.01 | 0.12 | 0.04 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 1779.6 | 340.88 | 345.47 | 4.59 | 0.27 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 42.7 | - | 106.64 | 100.99 | 5.65 | 1.12 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 1779.6 | - | 467.11 | 474.73 | 7.62 | 0.32 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 42.7 | 807.6 | -80.84 | -85.52 | 4.68 | 1.09 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 1779.6 | 84.41 | 87.39 | 2.98 | 0.68 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 42.7 | 807.6 | -56.80 | -57.02 | 0.21 | 0.08 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 1779.6 | 1779.6 | -284.88 | -288.32 | 3.44 | 0.24 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 807.6 | 108.75 | 112.43 | 3.68 | 0.65 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 1779.6 | -2.64 | -2.00 | 0.64 | 0.32 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 42.7 | 807.6 | 132.18 | 130.75 | 1.43 | 0.22 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 1779.6 | 1779.6 | 344.43 | 343.28 | 1.15 | 0.07 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 807.6 | -98.91 | -103.02 | 4.11 | 0.80 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 1779.6 | 8.64 | 7.74 | 0.91 | 0.45 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 42.7 | - | 90.67 | 88.32 | 2.35 | 0.53 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 1779.6 | - | 456.33 | 464.26 | 7.92 | 0.34 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 42.7 | 807.6 | -50.92 | -51.01 | 0.09 | 0.03 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 1779.6 | 1779.6 | -231.81 | -234.97 | 3.16 | 0.27 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 42.7 | 807.6 | 113.82 | 112.00 | 1.82 | 0.33 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 1779.6 | 1779.6 | 288.33 | 286.94 | 1.39 | 0.10 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 42.7 | - | 94.03 | 93.66 | 0.37 | 0.08 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 1779.6 | - | 486.12 | 494.36 | 8.24 | 0.33 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -163.62 | -169.11 | 5.49 | 0.65 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -87.19 | -90.69 | 3.50 | 0.77 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 807.6 | 193.18 | 197.20 | 4.03 | 0.41 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 103.12 | 105.68 | 2.56 | 0.48 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 42.7 | 807.6 | 73.33 | 77.63 | 4.30 | 1.11 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 1779.6 | -93.37 | -92.85 | 0.52 | 0.11 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 42.7 | - | 107.09 | 95.66 | 11.43 | 2.39 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 1779.6 | - | 450.36 | 457.68 | 7.32 | 0.32 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 42.7 | 807.6 | -65.36 | -70.49 | 5.13 | 1.46 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 1779.6 | 97.83 | 96.81 | 1.02 | 0.21 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 42.7 | - | 119.48 | 119.85 | 0.37 | 0.06 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 1779.6 | - | 412.10 | 418.34 | 6.23 | 0.30 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 42.7 | - | 140.19 | 135.64 | 4.55 | 0.67 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 1779.6 | - | 346.57 | 352.57 | 6.00 | 0.34 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 807.6 | -17.99 | -18.06 | 0.07 | 0.03 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 1779.6 | -210.16 | -214.01 | 3.86 | 0.36 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 807.6 | 66.92 | 69.55 | 2.63 | 0.76 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 1779.6 | -169.38 | -174.29 | 4.91 | 0.56 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 42.7 | 807.6 | 62.41 | 61.35 | 1.06 | 0.34 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 1779.6 | 1779.6 | 273.58 | 274.66 | 1.08 | 0.08 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 42.7 | - | 114.23 | 111.45 | 2.79 | 0.50 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 1779.6 | - | 505.25 | 512.51 | 7.26 | 0.28 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 70.78 | 70.97 | 0.19 | 0.05 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 335.25 | 336.18 | 0.93 | 0.06 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 42.7 | 807.6 | -58.92 | -59.43 | 0.52 | 0.17 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -321.22 | -323.06 | 1.85 | 0.11 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 42.7 | 807.6 | 0.37 | -3.46 | 3.83 | 1.91 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 1779.6 | 271.78 | 275.32 | 3.53 | 0.26 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 42.7 | - | 82.80 | 85.54 | 2.74 | 0.64 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 1779.6 | - | 341.71 | 345.54 | 3.84 | 0.22 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 42.7 | - | 106.78 | 104.45 | 2.33 | 0.45 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 1779.6 | - | 380.85 | 386.71 | 5.86 | 0.30 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 42.7 | 807.6 | -59.55 | -60.91 | 1.36 | 0.45 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 1779.6 | 1779.6 | -253.58 | -255.95 | 2.37 | 0.19 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 807.6 | 53.65 | 56.04 | 2.39 | 0.85 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 1779.6 | -28.72 | -27.49 | 1.22 | 0.61 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 42.7 | 807.6 | 98.59 | 100.93 | 2.34 | 0.46 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 1779.6 | 1779.6 | 320.20 | 323.97 | 3.77 | 0.23 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 807.6 | -25.06 | -26.35 | 1.29 | 0.65 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 1779.6 | 58.68 | 58.86 | 0.18 | 0.06 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 42.7 | 807.6 | -68.75 | -70.79 | 2.04 | 0.58 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 1779.6 | 1779.6 | -214.28 | -216.45 | 2.17 | 0.20 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 807.6 | 76.32 | 78.66 | 2.34 | 0.60 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 1779.6 | 16.90 | 17.43 | 0.53 | 0.27 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 42.7 | 807.6 | 130.39 | 127.54 | 2.86 | 0.45 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 1779.6 | 1779.6 | 273.45 | 268.72 | 4.73 | 0.35 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 807.6 | -69.25 | -71.90 | 2.65 | 0.74 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 1779.6 | -11.91 | -13.00 | 1.09 | 0.55 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 42.7 | - | 87.37 | 86.80 | 0.56 | 0.13 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 1779.6 | - | 297.79 | 303.65 | 5.87 | 0.39 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 42.7 | 807.6 | -90.35 | -91.52 | 1.16 | 0.25 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 1779.6 | 1779.6 | -235.05 | -237.18 | 2.13 | 0.18 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 42.7 | 807.6 | 146.20 | 143.68 | 2.52 | 0.35 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 1779.6 | 1779.6 | 297.22 | 291.77 | 5.45 | 0.37 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 42.7 | - | 92.36 | 92.94 | 0.58 | 0.13 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 1779.6 | - | 384.37 | 390.80 | 6.43 | 0.33 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -117.21 | -121.03 | 3.82 | 0.63 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -56.31 | -57.43 | 1.12 | 0.39 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 807.6 | 140.60 | 142.52 | 1.93 | 0.27 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 73.71 | 74.85 | 1.14 | 0.31 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 42.7 | 807.6 | 19.80 | 21.99 | 2.18 | 1.09 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 1779.6 | -110.27 | -109.59 | 0.68 | 0.12 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 42.7 | - | 106.21 | 98.63 | 7.59 | 1.54 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 1779.6 | - | 388.46 | 393.63 | 5.17 | 0.26 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 42.7 | 807.6 | -13.57 | -16.22 | 2.65 | 1.32 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 1779.6 | 114.42 | 113.35 | 1.07 | 0.19 |
