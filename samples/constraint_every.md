| cell | corner | table | constrained slew (ps) | related slew (ps) | Liberty (ps) | fresh search (ps) | error (ps) | share of bound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 42.7 | - | 119.45 | 119.92 | 0.47 | 0.08 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 148.5 | - | 156.05 | 156.21 | 0.16 | 0.02 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 340.9 | - | 218.22 | 222.37 | 4.14 | 0.37 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 807.6 | - | 321.18 | 329.96 | 8.77 | 0.53 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-rise | 1779.6 | - | 460.78 | 468.10 | 7.32 | 0.31 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 42.7 | - | 135.55 | 129.11 | 6.44 | 1.00 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 148.5 | - | 164.44 | 166.33 | 1.89 | 0.23 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 340.9 | - | 222.93 | 227.71 | 4.77 | 0.42 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 807.6 | - | 305.08 | 313.04 | 7.95 | 0.51 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-CLK-fall | 1779.6 | - | 403.87 | 410.87 | 7.00 | 0.34 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 42.7 | -50.71 | -51.00 | 0.29 | 0.11 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 148.5 | -37.91 | -38.82 | 0.91 | 0.46 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 340.9 | -24.46 | -25.10 | 0.64 | 0.32 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 807.6 | -2.58 | -2.40 | 0.18 | 0.09 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 42.7 | 1779.6 | 29.57 | 29.88 | 0.31 | 0.15 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 148.5 | 42.7 | -86.83 | -87.73 | 0.90 | 0.21 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 148.5 | 148.5 | -75.65 | -76.87 | 1.22 | 0.32 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 148.5 | 340.9 | -62.83 | -63.77 | 0.94 | 0.30 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 148.5 | 807.6 | -41.17 | -41.47 | 0.30 | 0.15 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 148.5 | 1779.6 | -8.79 | -8.90 | 0.11 | 0.06 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 340.9 | 42.7 | -125.64 | -128.38 | 2.74 | 0.43 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 340.9 | 148.5 | -118.98 | -122.42 | 3.44 | 0.56 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 340.9 | 340.9 | -108.10 | -110.62 | 2.52 | 0.46 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 340.9 | 807.6 | -87.22 | -89.00 | 1.77 | 0.40 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 340.9 | 1779.6 | -55.21 | -56.73 | 1.52 | 0.54 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 807.6 | 42.7 | -177.91 | -181.99 | 4.08 | 0.45 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 807.6 | 148.5 | -179.61 | -187.61 | 8.00 | 0.85 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 807.6 | 340.9 | -175.63 | -182.47 | 6.84 | 0.75 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 807.6 | 807.6 | -157.73 | -162.72 | 5.00 | 0.61 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 807.6 | 1779.6 | -126.78 | -131.46 | 4.68 | 0.71 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 42.7 | -238.01 | -240.59 | 2.58 | 0.21 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 148.5 | -249.44 | -254.46 | 5.02 | 0.39 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 340.9 | -258.92 | -268.42 | 9.49 | 0.71 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 807.6 | -250.79 | -256.48 | 5.69 | 0.44 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-rise | 1779.6 | 1779.6 | -223.35 | -227.39 | 4.04 | 0.35 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 42.7 | -23.92 | -22.75 | 1.17 | 0.59 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 148.5 | 5.43 | 5.70 | 0.27 | 0.13 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 340.9 | 38.14 | 39.63 | 1.49 | 0.74 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 645.8 | 75.16 | 75.39 | 0.23 | 0.06 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 1009.9 | 106.04 | 106.44 | 0.39 | 0.07 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 1375.9 | 132.16 | 131.64 | 0.52 | 0.08 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 1633.5 | 147.69 | 147.10 | 0.59 | 0.08 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 42.7 | 2112.6 | 172.83 | 172.91 | 0.08 | 0.01 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 148.5 | 42.7 | -66.56 | -66.50 | 0.06 | 0.02 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 148.5 | 148.5 | -37.88 | -38.28 | 0.40 | 0.20 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 148.5 | 340.9 | -5.71 | -5.00 | 0.71 | 0.35 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 148.5 | 645.8 | 31.14 | 30.47 | 0.67 | 0.34 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 148.5 | 1009.9 | 62.18 | 61.66 | 0.52 | 0.17 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 148.5 | 1375.9 | 88.50 | 87.17 | 1.32 | 0.30 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 148.5 | 1633.5 | 104.15 | 102.89 | 1.26 | 0.25 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 148.5 | 2112.6 | 129.51 | 128.97 | 0.54 | 0.08 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 340.9 | 42.7 | -115.73 | -118.70 | 2.97 | 0.50 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 340.9 | 148.5 | -91.11 | -93.85 | 2.75 | 0.59 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 340.9 | 340.9 | -60.98 | -62.55 | 1.57 | 0.50 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 340.9 | 645.8 | -25.65 | -28.38 | 2.73 | 1.36 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 340.9 | 1009.9 | 4.72 | 2.47 | 2.25 | 1.12 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 340.9 | 1375.9 | 30.78 | 27.67 | 3.11 | 1.56 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 340.9 | 1633.5 | 46.44 | 43.40 | 3.04 | 1.40 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 340.9 | 2112.6 | 71.92 | 69.46 | 2.46 | 0.71 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 645.8 | 42.7 | -169.35 | -171.11 | 1.77 | 0.21 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 645.8 | 148.5 | -152.50 | -153.73 | 1.23 | 0.16 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 645.8 | 340.9 | -126.69 | -126.77 | 0.08 | 0.01 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 645.8 | 645.8 | -94.55 | -95.46 | 0.91 | 0.19 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 645.8 | 1009.9 | -65.82 | -66.58 | 0.76 | 0.23 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 645.8 | 1375.9 | -40.67 | -42.08 | 1.41 | 0.67 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 645.8 | 1633.5 | -25.32 | -26.63 | 1.31 | 0.65 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 645.8 | 2112.6 | -0.09 | -0.85 | 0.75 | 0.38 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1009.9 | 42.7 | -210.63 | -213.39 | 2.76 | 0.26 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1009.9 | 148.5 | -202.38 | -204.49 | 2.11 | 0.21 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1009.9 | 340.9 | -182.19 | -183.34 | 1.14 | 0.12 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1009.9 | 645.8 | -154.24 | -155.89 | 1.66 | 0.21 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1009.9 | 1009.9 | -127.94 | -129.40 | 1.46 | 0.23 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1009.9 | 1375.9 | -104.43 | -106.50 | 2.07 | 0.39 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1009.9 | 1633.5 | -89.71 | -91.75 | 2.04 | 0.44 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1009.9 | 2112.6 | -65.12 | -66.47 | 1.35 | 0.40 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 42.7 | -268.50 | -274.01 | 5.52 | 0.40 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 148.5 | -273.31 | -280.17 | 6.86 | 0.49 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 340.9 | -263.76 | -270.33 | 6.58 | 0.49 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 645.8 | -244.23 | -250.57 | 6.33 | 0.51 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 1009.9 | -222.82 | -229.22 | 6.40 | 0.56 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 1375.9 | -202.71 | -209.52 | 6.81 | 0.65 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 1633.5 | -189.51 | -196.20 | 6.70 | 0.68 |
| sg13g2_dfrbp_1 | typ | hold_rising-D-fall | 1779.6 | 2112.6 | -166.75 | -173.04 | 6.29 | 0.73 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 42.7 | 123.74 | 120.94 | 2.80 | 0.46 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 148.5 | 96.78 | 96.40 | 0.38 | 0.08 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 340.9 | 75.63 | 75.23 | 0.40 | 0.11 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 807.6 | 45.20 | 44.05 | 1.15 | 0.52 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 42.7 | 1779.6 | 3.83 | 2.53 | 1.29 | 0.65 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 148.5 | 42.7 | 168.86 | 167.01 | 1.85 | 0.22 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 148.5 | 148.5 | 141.09 | 141.31 | 0.22 | 0.03 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 148.5 | 340.9 | 118.46 | 118.33 | 0.13 | 0.02 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 148.5 | 807.6 | 86.41 | 85.42 | 0.98 | 0.23 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 148.5 | 1779.6 | 43.87 | 43.11 | 0.76 | 0.35 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 340.9 | 42.7 | 228.79 | 229.13 | 0.34 | 0.03 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 340.9 | 148.5 | 199.30 | 201.05 | 1.75 | 0.17 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 340.9 | 340.9 | 173.80 | 174.96 | 1.16 | 0.13 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 340.9 | 807.6 | 138.63 | 138.72 | 0.08 | 0.01 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 340.9 | 1779.6 | 93.81 | 94.36 | 0.56 | 0.12 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 807.6 | 42.7 | 326.69 | 331.43 | 4.74 | 0.29 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 807.6 | 148.5 | 294.07 | 299.83 | 5.76 | 0.38 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 807.6 | 340.9 | 264.01 | 268.83 | 4.82 | 0.36 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 807.6 | 807.6 | 223.31 | 225.77 | 2.47 | 0.22 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 807.6 | 1779.6 | 173.35 | 176.35 | 3.01 | 0.34 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 42.7 | 462.67 | 466.59 | 3.92 | 0.17 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 148.5 | 425.93 | 431.16 | 5.23 | 0.24 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 340.9 | 390.52 | 393.94 | 3.42 | 0.17 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 807.6 | 342.41 | 343.53 | 1.12 | 0.07 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-rise | 1779.6 | 1779.6 | 284.90 | 286.21 | 1.32 | 0.09 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 42.7 | 118.94 | 116.56 | 2.38 | 0.41 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 148.5 | 79.31 | 77.97 | 1.33 | 0.34 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 340.9 | 38.34 | 35.80 | 2.54 | 1.27 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 645.8 | -7.57 | -8.16 | 0.59 | 0.30 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 1009.9 | -45.46 | -46.31 | 0.85 | 0.37 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 1499.4 | -85.27 | -85.75 | 0.48 | 0.11 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 42.7 | 2112.6 | -124.15 | -124.75 | 0.60 | 0.10 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 148.5 | 42.7 | 168.12 | 166.86 | 1.26 | 0.15 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 148.5 | 148.5 | 128.91 | 128.76 | 0.15 | 0.02 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 148.5 | 340.9 | 87.85 | 86.40 | 1.44 | 0.33 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 148.5 | 645.8 | 41.27 | 41.55 | 0.27 | 0.13 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 148.5 | 1009.9 | 2.78 | 2.62 | 0.16 | 0.08 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 148.5 | 1499.4 | -37.66 | -37.35 | 0.31 | 0.16 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 148.5 | 2112.6 | -77.12 | -76.91 | 0.21 | 0.05 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 340.9 | 42.7 | 235.21 | 236.37 | 1.17 | 0.10 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 340.9 | 148.5 | 196.59 | 198.90 | 2.31 | 0.23 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 340.9 | 340.9 | 155.63 | 156.68 | 1.05 | 0.13 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 340.9 | 645.8 | 108.82 | 111.55 | 2.73 | 0.49 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 340.9 | 1009.9 | 69.81 | 72.11 | 2.30 | 0.64 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 340.9 | 1499.4 | 28.75 | 31.30 | 2.55 | 1.27 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 340.9 | 2112.6 | -11.32 | -8.90 | 2.42 | 1.21 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 42.7 | 346.72 | 352.12 | 5.40 | 0.31 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 148.5 | 308.42 | 315.33 | 6.90 | 0.44 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 340.9 | 268.15 | 274.42 | 6.27 | 0.46 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 645.8 | 222.18 | 229.65 | 7.47 | 0.65 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 1009.9 | 183.34 | 190.54 | 7.20 | 0.76 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 1499.4 | 142.20 | 149.75 | 7.54 | 1.01 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 807.6 | 2112.6 | 101.77 | 108.90 | 7.13 | 1.31 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 42.7 | 506.62 | 510.42 | 3.80 | 0.15 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 148.5 | 466.92 | 472.23 | 5.31 | 0.23 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 340.9 | 427.06 | 431.86 | 4.80 | 0.22 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 645.8 | 383.05 | 390.16 | 7.11 | 0.36 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 1009.9 | 345.65 | 352.18 | 6.52 | 0.37 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 1499.4 | 305.67 | 312.64 | 6.97 | 0.45 |
| sg13g2_dfrbp_1 | typ | setup_rising-D-fall | 1779.6 | 2112.6 | 265.93 | 272.66 | 6.73 | 0.49 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 42.7 | - | 112.05 | 107.29 | 4.76 | 0.89 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 148.5 | - | 174.21 | 177.42 | 3.21 | 0.36 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 340.9 | - | 260.52 | 266.51 | 5.99 | 0.45 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 807.6 | - | 393.50 | 403.89 | 10.39 | 0.51 |
| sg13g2_dfrbp_1 | typ | min_pulse_width-RESET_B-fall | 1779.6 | - | 578.09 | 586.51 | 8.42 | 0.29 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 42.7 | 132.40 | 130.13 | 2.27 | 0.35 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 225.0 | 99.82 | 95.87 | 3.96 | 0.83 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 54.45 | 53.81 | 0.64 | 0.24 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | 13.32 | 12.47 | 0.85 | 0.42 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 42.7 | 174.56 | 172.23 | 2.33 | 0.27 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 225.0 | 141.15 | 136.67 | 4.48 | 0.66 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 807.6 | 94.28 | 93.15 | 1.12 | 0.24 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 1779.6 | 52.74 | 51.72 | 1.03 | 0.40 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 42.7 | 231.53 | 231.15 | 0.38 | 0.03 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 225.0 | 196.48 | 192.94 | 3.54 | 0.37 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 807.6 | 146.28 | 146.39 | 0.11 | 0.02 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 1779.6 | 103.50 | 103.98 | 0.49 | 0.09 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 42.7 | 331.47 | 334.49 | 3.02 | 0.18 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 225.0 | 293.39 | 291.72 | 1.68 | 0.11 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 807.6 | 236.75 | 238.47 | 1.72 | 0.14 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | 190.64 | 192.56 | 1.92 | 0.20 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 42.7 | 486.41 | 489.09 | 2.68 | 0.11 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 225.0 | 444.35 | 441.35 | 3.00 | 0.14 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 379.26 | 379.71 | 0.46 | 0.02 |
| sg13g2_dfrbp_1 | typ | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 327.63 | 328.33 | 0.70 | 0.04 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 28.2 | 42.7 | -101.42 | -98.89 | 2.53 | 0.51 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 28.2 | 225.0 | -76.13 | -72.82 | 3.31 | 0.91 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 28.2 | 807.6 | -37.66 | -36.52 | 1.15 | 0.57 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 28.2 | 1499.4 | -9.01 | -9.16 | 0.15 | 0.07 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 28.2 | 1939.4 | 4.85 | 4.33 | 0.52 | 0.26 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 28.2 | 2301.8 | 14.67 | 16.00 | 1.33 | 0.66 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 64.7 | 42.7 | -117.76 | -114.95 | 2.81 | 0.49 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 64.7 | 225.0 | -92.26 | -88.60 | 3.66 | 0.83 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 64.7 | 807.6 | -53.52 | -52.02 | 1.50 | 0.58 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 64.7 | 1499.4 | -24.80 | -24.84 | 0.05 | 0.02 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 64.7 | 1939.4 | -10.85 | -11.14 | 0.29 | 0.14 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 64.7 | 2301.8 | -0.98 | 0.05 | 1.03 | 0.52 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 148.5 | 42.7 | -148.33 | -146.44 | 1.89 | 0.26 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 148.5 | 225.0 | -122.07 | -119.06 | 3.01 | 0.51 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 148.5 | 807.6 | -82.56 | -78.78 | 3.77 | 0.96 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 148.5 | 1499.4 | -53.79 | -54.79 | 1.00 | 0.37 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 148.5 | 1939.4 | -39.81 | -41.06 | 1.25 | 0.61 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 148.5 | 2301.8 | -29.87 | -31.11 | 1.25 | 0.62 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 340.9 | 42.7 | -202.30 | -202.17 | 0.13 | 0.01 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 340.9 | 225.0 | -174.51 | -172.50 | 2.01 | 0.23 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 340.9 | 807.6 | -133.04 | -133.67 | 0.62 | 0.09 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 340.9 | 1499.4 | -103.90 | -106.32 | 2.42 | 0.46 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 340.9 | 1939.4 | -89.89 | -92.65 | 2.77 | 0.60 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 340.9 | 2301.8 | -79.91 | -80.57 | 0.66 | 0.16 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 42.7 | -294.31 | -297.38 | 3.07 | 0.21 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 225.0 | -264.40 | -264.57 | 0.17 | 0.01 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 807.6 | -219.52 | -221.91 | 2.39 | 0.22 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 1499.4 | -189.07 | -191.82 | 2.75 | 0.29 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 1939.4 | -174.78 | -179.51 | 4.73 | 0.53 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 807.6 | 2301.8 | -164.72 | -168.08 | 3.36 | 0.40 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 42.7 | -433.08 | -435.76 | 2.68 | 0.12 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 225.0 | -401.71 | -400.81 | 0.90 | 0.04 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 807.6 | -353.94 | -352.73 | 1.21 | 0.07 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 1499.4 | -321.74 | -325.55 | 3.80 | 0.23 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 1939.4 | -306.95 | -309.97 | 3.02 | 0.19 |
| sg13g2_dfrbp_1 | typ | removal_rising-RESET_B-rise | 1779.6 | 2301.8 | -296.70 | -300.72 | 4.02 | 0.27 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 42.7 | - | 81.23 | 84.27 | 3.04 | 0.72 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 148.5 | - | 129.26 | 130.48 | 1.22 | 0.19 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 340.9 | - | 183.35 | 186.00 | 2.64 | 0.28 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 807.6 | - | 262.98 | 271.05 | 8.07 | 0.60 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-rise | 1779.6 | - | 374.15 | 377.60 | 3.45 | 0.18 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 42.7 | - | 108.33 | 103.93 | 4.40 | 0.85 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 148.5 | - | 151.78 | 153.86 | 2.08 | 0.27 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 340.9 | - | 214.43 | 219.33 | 4.90 | 0.45 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 807.6 | - | 311.14 | 318.47 | 7.33 | 0.46 |
| sg13g2_lgcp_1 | typ | min_pulse_width-CLK-fall | 1779.6 | - | 439.47 | 448.35 | 8.88 | 0.40 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 42.7 | 42.7 | -60.08 | -58.12 | 1.96 | 0.67 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 42.7 | 225.0 | -49.21 | -48.99 | 0.22 | 0.09 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 42.7 | 807.6 | -43.45 | -44.47 | 1.02 | 0.46 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 42.7 | 1779.6 | -47.23 | -48.12 | 0.89 | 0.37 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 148.5 | 42.7 | -96.43 | -94.55 | 1.88 | 0.40 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 148.5 | 225.0 | -81.94 | -79.57 | 2.37 | 0.60 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 148.5 | 807.6 | -72.47 | -72.58 | 0.11 | 0.03 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 148.5 | 1779.6 | -75.66 | -76.20 | 0.55 | 0.14 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 340.9 | 42.7 | -140.59 | -140.34 | 0.25 | 0.03 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 340.9 | 225.0 | -121.78 | -119.55 | 2.23 | 0.37 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 340.9 | 807.6 | -105.83 | -105.49 | 0.35 | 0.07 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 340.9 | 1779.6 | -106.64 | -107.46 | 0.82 | 0.15 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 807.6 | 42.7 | -210.13 | -211.95 | 1.82 | 0.17 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 807.6 | 225.0 | -186.99 | -186.17 | 0.82 | 0.09 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 807.6 | 807.6 | -163.34 | -164.09 | 0.74 | 0.09 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 807.6 | 1779.6 | -158.84 | -159.06 | 0.22 | 0.03 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 1779.6 | 42.7 | -308.14 | -309.00 | 0.86 | 0.06 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 1779.6 | 225.0 | -282.08 | -280.18 | 1.90 | 0.14 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 1779.6 | 807.6 | -253.41 | -254.12 | 0.71 | 0.06 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-rise | 1779.6 | 1779.6 | -244.67 | -245.92 | 1.24 | 0.10 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 28.2 | -41.41 | -41.75 | 0.34 | 0.16 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 64.7 | -25.20 | -25.43 | 0.23 | 0.12 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 148.5 | -2.42 | -2.02 | 0.40 | 0.20 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 340.9 | 31.02 | 32.84 | 1.82 | 0.91 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 645.8 | 65.57 | 65.41 | 0.16 | 0.05 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 1009.9 | 90.59 | 90.60 | 0.02 | 0.00 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 42.7 | 1779.6 | 122.41 | 124.29 | 1.88 | 0.30 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 148.5 | 28.2 | -75.02 | -76.89 | 1.88 | 0.49 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 148.5 | 64.7 | -59.48 | -60.17 | 0.69 | 0.23 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 148.5 | 148.5 | -36.26 | -36.13 | 0.12 | 0.06 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 148.5 | 340.9 | -1.90 | -0.32 | 1.57 | 0.79 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 148.5 | 645.8 | 34.67 | 34.57 | 0.10 | 0.05 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 148.5 | 1009.9 | 61.94 | 62.24 | 0.30 | 0.10 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 148.5 | 1779.6 | 96.71 | 99.54 | 2.83 | 0.57 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 340.9 | 28.2 | -111.76 | -114.66 | 2.90 | 0.51 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 340.9 | 64.7 | -98.83 | -102.73 | 3.90 | 0.76 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 340.9 | 148.5 | -76.55 | -78.02 | 1.46 | 0.37 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 340.9 | 340.9 | -40.86 | -40.66 | 0.19 | 0.10 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 340.9 | 645.8 | -2.25 | -3.64 | 1.39 | 0.70 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 340.9 | 1009.9 | 27.24 | 26.27 | 0.98 | 0.49 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 340.9 | 1779.6 | 65.83 | 67.94 | 2.11 | 0.62 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 28.2 | -160.27 | -164.84 | 4.56 | 0.55 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 64.7 | -150.71 | -155.65 | 4.94 | 0.63 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 148.5 | -132.94 | -139.42 | 6.48 | 0.93 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 340.9 | -98.87 | -101.52 | 2.65 | 0.52 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 645.8 | -58.54 | -62.28 | 3.75 | 1.20 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 1009.9 | -26.95 | -29.93 | 2.98 | 1.49 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 807.6 | 1779.6 | 16.07 | 16.04 | 0.02 | 0.01 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 28.2 | -217.34 | -220.74 | 3.40 | 0.31 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 64.7 | -210.76 | -214.40 | 3.64 | 0.34 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 148.5 | -198.19 | -201.79 | 3.60 | 0.36 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 340.9 | -170.25 | -174.45 | 4.20 | 0.48 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 645.8 | -131.49 | -134.87 | 3.39 | 0.50 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 1009.9 | -98.66 | -101.47 | 2.80 | 0.55 |
| sg13g2_lgcp_1 | typ | hold_rising-GATE-fall | 1779.6 | 1779.6 | -51.72 | -52.27 | 0.55 | 0.21 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 42.7 | 97.56 | 92.97 | 4.59 | 0.99 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 148.5 | 75.10 | 74.81 | 0.30 | 0.08 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 340.9 | 71.03 | 71.23 | 0.21 | 0.06 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 807.6 | 77.99 | 80.12 | 2.13 | 0.53 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 42.7 | 1779.6 | 95.74 | 97.84 | 2.10 | 0.43 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 148.5 | 42.7 | 135.60 | 131.04 | 4.56 | 0.70 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 148.5 | 148.5 | 111.89 | 111.23 | 0.66 | 0.12 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 148.5 | 340.9 | 105.23 | 104.33 | 0.90 | 0.17 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 148.5 | 807.6 | 110.05 | 111.01 | 0.95 | 0.17 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 148.5 | 1779.6 | 126.52 | 127.92 | 1.40 | 0.22 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 340.9 | 42.7 | 183.18 | 180.49 | 2.69 | 0.30 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 340.9 | 148.5 | 157.85 | 158.43 | 0.58 | 0.07 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 340.9 | 340.9 | 148.32 | 148.40 | 0.08 | 0.01 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 340.9 | 807.6 | 150.08 | 151.62 | 1.55 | 0.20 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 340.9 | 1779.6 | 163.77 | 165.67 | 1.90 | 0.23 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 807.6 | 42.7 | 259.31 | 259.19 | 0.12 | 0.01 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 807.6 | 148.5 | 231.55 | 234.07 | 2.52 | 0.22 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 807.6 | 340.9 | 218.79 | 220.36 | 1.57 | 0.14 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 807.6 | 807.6 | 217.16 | 220.81 | 3.65 | 0.33 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 807.6 | 1779.6 | 227.36 | 231.05 | 3.69 | 0.32 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 42.7 | 366.90 | 365.57 | 1.34 | 0.07 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 148.5 | 336.15 | 336.83 | 0.67 | 0.04 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 340.9 | 320.02 | 320.16 | 0.14 | 0.01 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 807.6 | 315.57 | 317.72 | 2.16 | 0.14 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-rise | 1779.6 | 1779.6 | 323.80 | 327.36 | 3.56 | 0.22 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 28.2 | 51.22 | 50.88 | 0.33 | 0.13 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 64.7 | 38.38 | 37.86 | 0.52 | 0.26 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 148.5 | 19.42 | 18.41 | 1.02 | 0.51 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 340.9 | -10.22 | -12.61 | 2.39 | 1.20 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 577.5 | -37.40 | -37.47 | 0.07 | 0.03 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 722.2 | -49.15 | -49.29 | 0.14 | 0.06 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 903.1 | -61.79 | -61.91 | 0.12 | 0.04 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 1129.4 | -75.44 | -75.54 | 0.10 | 0.03 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 1375.9 | -88.48 | -88.57 | 0.10 | 0.02 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 1633.3 | -100.29 | -100.36 | 0.06 | 0.01 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 28.2 | 2112.4 | -118.06 | -118.87 | 0.81 | 0.14 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 28.2 | 64.75 | 64.82 | 0.07 | 0.02 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 64.7 | 51.92 | 51.90 | 0.02 | 0.01 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 148.5 | 33.00 | 32.39 | 0.61 | 0.30 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 340.9 | 3.58 | 1.63 | 1.95 | 0.98 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 577.5 | -23.51 | -23.14 | 0.37 | 0.18 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 722.2 | -35.38 | -35.02 | 0.35 | 0.18 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 903.1 | -48.21 | -47.87 | 0.33 | 0.14 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 1129.4 | -62.11 | -61.90 | 0.21 | 0.07 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 1375.9 | -75.48 | -75.20 | 0.28 | 0.07 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 1633.3 | -87.71 | -87.41 | 0.30 | 0.07 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 64.7 | 2112.4 | -106.19 | -106.85 | 0.66 | 0.12 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 28.2 | 89.10 | 89.86 | 0.76 | 0.17 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 64.7 | 76.23 | 77.10 | 0.87 | 0.23 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 148.5 | 57.53 | 57.92 | 0.38 | 0.13 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 340.9 | 28.42 | 27.51 | 0.91 | 0.46 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 577.5 | 1.39 | 2.64 | 1.25 | 0.62 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 722.2 | -10.61 | -9.34 | 1.28 | 0.64 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 903.1 | -23.65 | -22.43 | 1.22 | 0.61 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 1129.4 | -37.94 | -36.86 | 1.08 | 0.54 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 1375.9 | -51.84 | -50.73 | 1.10 | 0.44 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 1633.3 | -64.72 | -63.67 | 1.04 | 0.33 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 148.5 | 2112.4 | -84.54 | -84.46 | 0.08 | 0.02 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 28.2 | 127.50 | 129.95 | 2.45 | 0.38 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 64.7 | 114.59 | 117.00 | 2.40 | 0.41 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 148.5 | 96.23 | 98.17 | 1.94 | 0.40 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 340.9 | 67.61 | 68.50 | 0.89 | 0.26 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 577.5 | 40.79 | 43.78 | 2.99 | 1.37 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 722.2 | 28.70 | 31.48 | 2.78 | 1.39 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 903.1 | 15.39 | 18.09 | 2.70 | 1.35 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 1129.4 | 0.64 | 3.44 | 2.80 | 1.40 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 1375.9 | -13.85 | -11.00 | 2.85 | 1.43 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 1633.3 | -27.44 | -24.86 | 2.58 | 1.29 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 340.9 | 2112.4 | -48.95 | -47.32 | 1.63 | 0.69 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 28.2 | 170.17 | 170.74 | 0.57 | 0.07 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 64.7 | 157.22 | 157.87 | 0.65 | 0.08 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 148.5 | 139.13 | 139.26 | 0.14 | 0.02 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 340.9 | 111.13 | 110.40 | 0.72 | 0.13 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 577.5 | 84.67 | 85.74 | 1.07 | 0.25 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 722.2 | 72.52 | 73.73 | 1.21 | 0.33 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 903.1 | 59.01 | 60.21 | 1.20 | 0.40 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 1129.4 | 43.89 | 44.91 | 1.02 | 0.45 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 1375.9 | 28.90 | 29.93 | 1.03 | 0.51 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 1633.3 | 14.66 | 15.70 | 1.04 | 0.52 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 645.8 | 2112.4 | -8.31 | -7.95 | 0.36 | 0.18 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 28.2 | 203.91 | 204.52 | 0.61 | 0.06 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 64.7 | 190.81 | 191.47 | 0.66 | 0.07 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 148.5 | 172.84 | 173.21 | 0.38 | 0.04 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 340.9 | 145.20 | 144.46 | 0.74 | 0.10 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 577.5 | 118.94 | 120.22 | 1.27 | 0.21 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 722.2 | 106.72 | 107.93 | 1.21 | 0.22 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 903.1 | 93.13 | 94.46 | 1.34 | 0.28 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 1129.4 | 77.91 | 79.28 | 1.36 | 0.34 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 1375.9 | 62.68 | 64.03 | 1.36 | 0.42 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 1633.3 | 48.00 | 49.21 | 1.21 | 0.49 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1009.9 | 2112.4 | 24.14 | 24.74 | 0.60 | 0.30 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 28.2 | 253.67 | 257.46 | 3.79 | 0.29 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 64.7 | 239.18 | 242.20 | 3.01 | 0.25 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 148.5 | 220.72 | 223.46 | 2.73 | 0.24 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 340.9 | 193.06 | 195.32 | 2.26 | 0.23 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 577.5 | 166.73 | 170.58 | 3.85 | 0.45 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 722.2 | 154.32 | 158.37 | 4.04 | 0.51 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 903.1 | 140.47 | 144.47 | 4.00 | 0.55 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 1129.4 | 124.94 | 128.72 | 3.78 | 0.59 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 1375.9 | 109.36 | 113.35 | 3.99 | 0.70 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 1633.3 | 94.26 | 98.36 | 4.09 | 0.83 |
| sg13g2_lgcp_1 | typ | setup_rising-GATE-fall (left out) | 1779.6 | 2112.4 | 69.49 | 72.72 | 3.24 | 0.89 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 42.7 | 42.7 | -96.22 | -95.19 | 1.03 | 0.22 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 42.7 | 225.0 | -81.54 | -81.74 | 0.20 | 0.05 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 42.7 | 807.6 | -62.29 | -63.26 | 0.97 | 0.31 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 42.7 | 1779.6 | -41.05 | -41.41 | 0.36 | 0.17 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 148.5 | 42.7 | -129.80 | -129.15 | 0.66 | 0.10 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 148.5 | 225.0 | -114.88 | -114.72 | 0.16 | 0.03 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 148.5 | 807.6 | -95.59 | -96.70 | 1.12 | 0.23 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 148.5 | 1779.6 | -74.47 | -75.23 | 0.76 | 0.20 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 340.9 | 42.7 | -167.26 | -167.31 | 0.05 | 0.01 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 340.9 | 225.0 | -151.68 | -151.93 | 0.24 | 0.03 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 340.9 | 807.6 | -131.79 | -133.94 | 2.14 | 0.32 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 340.9 | 1779.6 | -111.22 | -113.24 | 2.02 | 0.36 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 807.6 | 42.7 | -225.16 | -227.51 | 2.35 | 0.21 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 807.6 | 225.0 | -208.01 | -209.14 | 1.13 | 0.11 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 807.6 | 807.6 | -186.32 | -189.70 | 3.39 | 0.36 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 807.6 | 1779.6 | -166.31 | -168.98 | 2.67 | 0.32 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 1779.6 | 42.7 | -305.29 | -307.21 | 1.92 | 0.13 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 1779.6 | 225.0 | -285.69 | -284.98 | 0.71 | 0.05 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 1779.6 | 807.6 | -260.67 | -262.75 | 2.08 | 0.16 |
| sg13g2_dlhq_1 | typ | hold_falling-D-rise | 1779.6 | 1779.6 | -240.49 | -243.35 | 2.86 | 0.23 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 42.7 | -33.71 | -34.34 | 0.64 | 0.32 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 148.5 | 1.79 | 1.96 | 0.18 | 0.09 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 340.9 | 40.56 | 41.82 | 1.26 | 0.60 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 645.8 | 82.78 | 82.10 | 0.68 | 0.17 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 1009.9 | 117.22 | 117.42 | 0.20 | 0.03 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 1499.4 | 153.85 | 153.38 | 0.47 | 0.06 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 42.7 | 2112.6 | 190.53 | 189.57 | 0.96 | 0.10 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 148.5 | 42.7 | -67.35 | -67.87 | 0.52 | 0.15 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 148.5 | 148.5 | -31.48 | -31.24 | 0.24 | 0.12 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 148.5 | 340.9 | 7.60 | 8.95 | 1.35 | 0.68 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 148.5 | 645.8 | 50.24 | 49.67 | 0.57 | 0.23 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 148.5 | 1009.9 | 84.98 | 84.96 | 0.02 | 0.01 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 148.5 | 1499.4 | 121.82 | 121.05 | 0.77 | 0.13 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 148.5 | 2112.6 | 158.53 | 157.87 | 0.66 | 0.08 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 340.9 | 42.7 | -102.78 | -104.26 | 1.48 | 0.28 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 340.9 | 148.5 | -66.23 | -66.40 | 0.17 | 0.05 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 340.9 | 340.9 | -26.47 | -26.03 | 0.44 | 0.22 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 340.9 | 645.8 | 16.81 | 15.27 | 1.53 | 0.77 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 340.9 | 1009.9 | 52.01 | 50.67 | 1.34 | 0.53 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 340.9 | 1499.4 | 89.29 | 87.48 | 1.81 | 0.41 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 340.9 | 2112.6 | 126.34 | 127.39 | 1.06 | 0.17 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 645.8 | 42.7 | -141.32 | -141.06 | 0.27 | 0.04 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 645.8 | 148.5 | -103.98 | -102.60 | 1.38 | 0.27 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 645.8 | 340.9 | -63.33 | -61.09 | 2.24 | 0.73 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 645.8 | 645.8 | -19.04 | -18.92 | 0.12 | 0.06 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 645.8 | 1009.9 | 16.82 | 17.73 | 0.91 | 0.45 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 645.8 | 1499.4 | 54.67 | 55.93 | 1.26 | 0.45 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 645.8 | 2112.6 | 92.14 | 93.71 | 1.56 | 0.33 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1009.9 | 42.7 | -172.06 | -171.98 | 0.07 | 0.01 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1009.9 | 148.5 | -133.96 | -133.00 | 0.96 | 0.14 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1009.9 | 340.9 | -92.55 | -88.90 | 3.65 | 0.82 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1009.9 | 645.8 | -47.28 | -47.28 | 0.01 | 0.00 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1009.9 | 1009.9 | -10.78 | -10.59 | 0.18 | 0.09 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1009.9 | 1499.4 | 27.70 | 28.17 | 0.47 | 0.24 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1009.9 | 2112.6 | 65.70 | 65.58 | 0.12 | 0.04 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 42.7 | -214.78 | -217.28 | 2.51 | 0.23 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 148.5 | -175.46 | -177.25 | 1.79 | 0.20 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 340.9 | -132.78 | -133.29 | 0.51 | 0.08 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 645.8 | -86.11 | -88.48 | 2.37 | 0.54 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 1009.9 | -48.57 | -47.89 | 0.67 | 0.28 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 1499.4 | -9.13 | -11.21 | 2.08 | 1.04 |
| sg13g2_dlhq_1 | typ | hold_falling-D-fall | 1779.6 | 2112.6 | 29.77 | 27.53 | 2.23 | 1.12 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 42.7 | 42.7 | 102.01 | 100.68 | 1.33 | 0.26 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 42.7 | 225.0 | 97.90 | 95.36 | 2.54 | 0.53 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 42.7 | 807.6 | 128.74 | 126.93 | 1.81 | 0.28 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 42.7 | 1779.6 | 199.63 | 193.43 | 6.20 | 0.64 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 148.5 | 42.7 | 134.97 | 134.06 | 0.91 | 0.14 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 148.5 | 225.0 | 128.68 | 126.11 | 2.56 | 0.41 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 148.5 | 807.6 | 151.56 | 150.12 | 1.44 | 0.19 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 148.5 | 1779.6 | 209.82 | 204.47 | 5.35 | 0.52 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 340.9 | 42.7 | 171.96 | 172.28 | 0.32 | 0.04 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 340.9 | 225.0 | 163.32 | 161.56 | 1.76 | 0.22 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 340.9 | 807.6 | 178.07 | 177.10 | 0.97 | 0.11 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 340.9 | 1779.6 | 224.64 | 219.90 | 4.75 | 0.43 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 807.6 | 42.7 | 229.29 | 231.42 | 2.13 | 0.18 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 807.6 | 225.0 | 217.26 | 216.54 | 0.72 | 0.07 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 807.6 | 807.6 | 221.16 | 221.07 | 0.09 | 0.01 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 807.6 | 1779.6 | 253.17 | 249.29 | 3.88 | 0.31 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 1779.6 | 42.7 | 308.92 | 310.74 | 1.82 | 0.12 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 1779.6 | 225.0 | 292.64 | 290.86 | 1.78 | 0.12 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 1779.6 | 807.6 | 284.31 | 283.80 | 0.51 | 0.04 |
| sg13g2_dlhq_1 | typ | setup_falling-D-rise | 1779.6 | 1779.6 | 300.55 | 297.74 | 2.82 | 0.19 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 42.7 | 40.20 | 40.72 | 0.52 | 0.26 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 148.5 | 4.66 | 4.40 | 0.26 | 0.13 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 340.9 | -34.03 | -35.64 | 1.61 | 0.81 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 645.8 | -75.45 | -75.00 | 0.45 | 0.12 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 1009.9 | -108.34 | -108.16 | 0.18 | 0.03 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 42.7 | 1779.6 | -155.82 | -158.26 | 2.44 | 0.31 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 148.5 | 42.7 | 73.16 | 73.71 | 0.55 | 0.15 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 148.5 | 148.5 | 37.20 | 36.80 | 0.40 | 0.20 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 148.5 | 340.9 | -1.88 | -3.47 | 1.59 | 0.80 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 148.5 | 645.8 | -43.93 | -43.57 | 0.36 | 0.17 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 148.5 | 1009.9 | -77.48 | -77.43 | 0.05 | 0.01 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 148.5 | 1779.6 | -126.19 | -128.91 | 2.72 | 0.42 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 340.9 | 42.7 | 108.20 | 109.59 | 1.38 | 0.25 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 340.9 | 148.5 | 71.52 | 72.18 | 0.66 | 0.18 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 340.9 | 340.9 | 31.65 | 31.04 | 0.61 | 0.31 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 340.9 | 645.8 | -11.30 | -9.99 | 1.31 | 0.66 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 340.9 | 1009.9 | -45.63 | -44.55 | 1.08 | 0.49 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 340.9 | 1779.6 | -95.77 | -97.35 | 1.58 | 0.32 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 42.7 | 157.81 | 160.96 | 3.15 | 0.39 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 148.5 | 119.88 | 122.51 | 2.63 | 0.43 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 340.9 | 78.76 | 79.69 | 0.93 | 0.23 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 645.8 | 34.18 | 37.16 | 2.98 | 1.49 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 1009.9 | -1.39 | 1.21 | 2.60 | 1.30 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 807.6 | 1779.6 | -53.38 | -53.51 | 0.12 | 0.05 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 42.7 | 219.71 | 222.23 | 2.52 | 0.23 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 148.5 | 180.00 | 181.69 | 1.70 | 0.19 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 340.9 | 137.06 | 137.37 | 0.32 | 0.05 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 645.8 | 90.26 | 92.39 | 2.13 | 0.46 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 1009.9 | 52.97 | 54.86 | 1.89 | 0.69 |
| sg13g2_dlhq_1 | typ | setup_falling-D-fall | 1779.6 | 1779.6 | -1.45 | -2.42 | 0.97 | 0.48 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 42.7 | - | 87.90 | 87.17 | 0.73 | 0.17 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 148.5 | - | 128.94 | 131.04 | 2.10 | 0.32 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 340.9 | - | 185.01 | 189.91 | 4.91 | 0.52 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 807.6 | - | 266.31 | 274.55 | 8.24 | 0.60 |
| sg13g2_dlhq_1 | typ | min_pulse_width-GATE-rise | 1779.6 | - | 362.83 | 369.53 | 6.69 | 0.36 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 42.7 | -74.56 | -72.85 | 1.71 | 0.47 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 148.5 | -38.82 | -38.99 | 0.18 | 0.09 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 340.9 | -2.95 | -1.10 | 1.85 | 0.92 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 645.8 | 34.36 | 34.04 | 0.32 | 0.16 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 1009.9 | 60.35 | 60.08 | 0.26 | 0.09 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 42.7 | 1779.6 | 92.34 | 94.52 | 2.18 | 0.46 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 148.5 | 42.7 | -107.68 | -105.76 | 1.92 | 0.36 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 148.5 | 148.5 | -71.95 | -71.84 | 0.11 | 0.03 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 148.5 | 340.9 | -36.14 | -34.12 | 2.02 | 1.01 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 148.5 | 645.8 | 1.35 | 1.28 | 0.07 | 0.04 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 148.5 | 1009.9 | 27.78 | 27.82 | 0.04 | 0.02 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 148.5 | 1779.6 | 60.21 | 62.51 | 2.30 | 0.74 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 340.9 | 42.7 | -144.53 | -144.26 | 0.28 | 0.04 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 340.9 | 148.5 | -108.82 | -109.52 | 0.70 | 0.13 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 340.9 | 340.9 | -72.93 | -72.31 | 0.62 | 0.17 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 340.9 | 645.8 | -35.12 | -35.37 | 0.26 | 0.13 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 340.9 | 1009.9 | -8.17 | -9.48 | 1.31 | 0.66 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 340.9 | 1779.6 | 25.03 | 26.08 | 1.05 | 0.53 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 42.7 | -201.59 | -202.85 | 1.26 | 0.12 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 148.5 | -165.70 | -168.48 | 2.78 | 0.33 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 340.9 | -129.39 | -130.25 | 0.85 | 0.13 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 645.8 | -90.74 | -93.75 | 3.01 | 0.64 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 1009.9 | -62.86 | -65.62 | 2.76 | 0.84 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 807.6 | 1779.6 | -28.35 | -28.55 | 0.20 | 0.10 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 42.7 | -281.15 | -282.07 | 0.92 | 0.06 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 148.5 | -244.65 | -246.74 | 2.10 | 0.17 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 340.9 | -207.28 | -207.74 | 0.45 | 0.04 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 645.8 | -167.24 | -165.94 | 1.30 | 0.16 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 1009.9 | -137.93 | -140.05 | 2.12 | 0.30 |
| sg13g2_dllrq_1 | typ | hold_rising-D-rise | 1779.6 | 1779.6 | -101.39 | -100.70 | 0.69 | 0.14 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 42.7 | 42.7 | -89.14 | -87.79 | 1.35 | 0.31 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 42.7 | 225.0 | -78.56 | -78.45 | 0.12 | 0.03 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 42.7 | 807.6 | -71.53 | -72.27 | 0.74 | 0.21 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 42.7 | 1779.6 | -74.12 | -74.77 | 0.66 | 0.18 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 148.5 | 42.7 | -122.26 | -121.01 | 1.25 | 0.21 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 148.5 | 225.0 | -111.40 | -111.10 | 0.30 | 0.05 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 148.5 | 807.6 | -104.27 | -104.77 | 0.49 | 0.09 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 148.5 | 1779.6 | -106.77 | -107.39 | 0.62 | 0.12 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 340.9 | 42.7 | -156.95 | -156.45 | 0.50 | 0.06 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 340.9 | 225.0 | -145.44 | -145.88 | 0.43 | 0.06 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 340.9 | 807.6 | -137.79 | -139.42 | 1.63 | 0.23 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 340.9 | 1779.6 | -140.31 | -142.07 | 1.75 | 0.25 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 807.6 | 42.7 | -206.06 | -208.04 | 1.97 | 0.19 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 807.6 | 225.0 | -193.05 | -194.75 | 1.70 | 0.18 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 807.6 | 807.6 | -183.83 | -187.06 | 3.22 | 0.34 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 807.6 | 1779.6 | -186.27 | -189.83 | 3.56 | 0.37 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 1779.6 | 42.7 | -267.45 | -267.14 | 0.31 | 0.02 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 1779.6 | 225.0 | -252.13 | -252.19 | 0.06 | 0.00 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 1779.6 | 807.6 | -240.02 | -241.84 | 1.81 | 0.15 |
| sg13g2_dllrq_1 | typ | hold_rising-D-fall | 1779.6 | 1779.6 | -241.66 | -243.83 | 2.17 | 0.18 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 42.7 | 86.07 | 84.19 | 1.88 | 0.45 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 148.5 | 48.68 | 48.57 | 0.11 | 0.04 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 340.9 | 11.26 | 8.99 | 2.27 | 1.13 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 645.8 | -27.58 | -27.50 | 0.08 | 0.04 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 1009.9 | -53.92 | -54.03 | 0.11 | 0.04 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 42.7 | 1779.6 | -84.45 | -86.82 | 2.38 | 0.55 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 148.5 | 42.7 | 117.54 | 115.48 | 2.06 | 0.36 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 148.5 | 148.5 | 80.46 | 80.11 | 0.35 | 0.09 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 148.5 | 340.9 | 43.41 | 40.98 | 2.43 | 1.19 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 148.5 | 645.8 | 4.72 | 4.56 | 0.16 | 0.08 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 148.5 | 1009.9 | -22.05 | -22.44 | 0.39 | 0.19 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 148.5 | 1779.6 | -53.39 | -56.19 | 2.80 | 1.00 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 340.9 | 42.7 | 152.98 | 152.43 | 0.55 | 0.07 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 340.9 | 148.5 | 116.18 | 117.32 | 1.14 | 0.19 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 340.9 | 340.9 | 79.33 | 78.30 | 1.02 | 0.26 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 340.9 | 645.8 | 40.56 | 41.85 | 1.28 | 0.61 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 340.9 | 1009.9 | 13.33 | 14.38 | 1.06 | 0.53 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 340.9 | 1779.6 | -19.08 | -20.57 | 1.50 | 0.75 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 42.7 | 208.47 | 209.54 | 1.08 | 0.10 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 148.5 | 171.85 | 174.33 | 2.48 | 0.28 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 340.9 | 134.88 | 135.33 | 0.45 | 0.07 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 645.8 | 95.55 | 98.34 | 2.78 | 0.57 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 1009.9 | 67.41 | 69.89 | 2.48 | 0.71 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 807.6 | 1779.6 | 33.35 | 32.97 | 0.37 | 0.19 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 42.7 | 286.75 | 287.47 | 0.72 | 0.05 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 148.5 | 249.78 | 251.65 | 1.87 | 0.15 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 340.9 | 211.97 | 212.14 | 0.17 | 0.02 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 645.8 | 171.47 | 173.62 | 2.16 | 0.25 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 1009.9 | 141.90 | 143.79 | 1.89 | 0.26 |
| sg13g2_dllrq_1 | typ | setup_rising-D-rise | 1779.6 | 1779.6 | 105.49 | 104.37 | 1.12 | 0.21 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 42.7 | 42.7 | 95.62 | 93.63 | 1.99 | 0.43 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 42.7 | 225.0 | 93.14 | 90.77 | 2.37 | 0.52 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 42.7 | 807.6 | 127.18 | 125.41 | 1.77 | 0.28 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 42.7 | 1779.6 | 207.80 | 202.57 | 5.23 | 0.52 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 148.5 | 42.7 | 128.07 | 126.38 | 1.68 | 0.27 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 148.5 | 225.0 | 123.83 | 121.54 | 2.29 | 0.38 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 148.5 | 807.6 | 150.84 | 149.07 | 1.77 | 0.24 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 148.5 | 1779.6 | 219.67 | 215.19 | 4.49 | 0.42 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 340.9 | 42.7 | 162.23 | 161.75 | 0.48 | 0.06 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 340.9 | 225.0 | 156.08 | 154.87 | 1.21 | 0.16 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 340.9 | 807.6 | 176.44 | 175.48 | 0.96 | 0.11 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 340.9 | 1779.6 | 234.84 | 231.05 | 3.79 | 0.33 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 807.6 | 42.7 | 210.84 | 212.46 | 1.62 | 0.15 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 807.6 | 225.0 | 201.94 | 202.13 | 0.19 | 0.02 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 807.6 | 807.6 | 213.93 | 214.23 | 0.30 | 0.03 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 807.6 | 1779.6 | 260.22 | 257.61 | 2.60 | 0.20 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 1779.6 | 42.7 | 271.89 | 273.04 | 1.14 | 0.08 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 1779.6 | 225.0 | 259.50 | 258.58 | 0.92 | 0.07 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 1779.6 | 807.6 | 262.36 | 261.90 | 0.46 | 0.03 |
| sg13g2_dllrq_1 | typ | setup_rising-D-fall | 1779.6 | 1779.6 | 296.38 | 294.00 | 2.38 | 0.16 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 28.2 | - | 100.52 | 100.29 | 0.23 | 0.05 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 64.7 | - | 106.59 | 104.58 | 2.01 | 0.38 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 148.5 | - | 139.43 | 141.34 | 1.90 | 0.27 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 340.9 | - | 200.73 | 205.02 | 4.29 | 0.42 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 807.6 | - | 298.09 | 305.69 | 7.60 | 0.50 |
| sg13g2_dllrq_1 | typ | min_pulse_width-GATE_N-fall | 1779.6 | - | 433.03 | 439.26 | 6.23 | 0.28 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 42.7 | - | 94.65 | 94.75 | 0.10 | 0.02 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 148.5 | - | 158.60 | 162.37 | 3.77 | 0.46 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 340.9 | - | 228.32 | 232.45 | 4.13 | 0.36 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 807.6 | - | 327.66 | 336.80 | 9.14 | 0.54 |
| sg13g2_dllrq_1 | typ | min_pulse_width-RESET_B-fall | 1779.6 | - | 454.85 | 462.28 | 7.44 | 0.32 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 28.2 | -7.84 | -9.53 | 1.69 | 0.85 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 64.7 | -24.71 | -25.43 | 0.72 | 0.36 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 148.5 | -49.77 | -50.70 | 0.94 | 0.37 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 340.9 | -86.31 | -88.75 | 2.45 | 0.55 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 645.8 | -126.13 | -126.75 | 0.62 | 0.10 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 1009.9 | -157.01 | -157.98 | 0.97 | 0.12 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 1499.4 | -187.51 | -188.29 | 0.78 | 0.08 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 42.7 | 2112.6 | -214.73 | -215.79 | 1.05 | 0.10 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 28.2 | 7.88 | 7.50 | 0.38 | 0.19 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 64.7 | -7.35 | -7.32 | 0.03 | 0.01 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 148.5 | -31.10 | -31.88 | 0.78 | 0.39 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 340.9 | -66.61 | -69.19 | 2.58 | 0.75 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 645.8 | -105.74 | -106.73 | 0.99 | 0.19 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 1009.9 | -136.42 | -137.76 | 1.33 | 0.19 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 1499.4 | -167.12 | -168.25 | 1.13 | 0.13 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 148.5 | 2112.6 | -194.79 | -196.21 | 1.43 | 0.15 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 28.2 | 28.24 | 28.28 | 0.04 | 0.02 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 64.7 | 13.18 | 13.56 | 0.39 | 0.19 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 148.5 | -10.33 | -10.68 | 0.34 | 0.17 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 340.9 | -45.64 | -47.78 | 2.14 | 0.90 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 645.8 | -84.62 | -84.95 | 0.33 | 0.08 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 1009.9 | -115.29 | -115.99 | 0.70 | 0.12 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 1499.4 | -146.16 | -146.87 | 0.71 | 0.10 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 340.9 | 2112.6 | -174.30 | -175.36 | 1.06 | 0.12 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 645.8 | 28.2 | 52.25 | 51.56 | 0.69 | 0.27 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 645.8 | 64.7 | 37.13 | 36.70 | 0.43 | 0.22 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 645.8 | 148.5 | 13.53 | 12.21 | 1.32 | 0.66 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 645.8 | 340.9 | -21.86 | -25.05 | 3.18 | 1.59 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 645.8 | 645.8 | -60.78 | -61.99 | 1.21 | 0.39 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 645.8 | 1009.9 | -91.26 | -92.84 | 1.58 | 0.34 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 645.8 | 1499.4 | -122.07 | -123.25 | 1.18 | 0.19 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 645.8 | 2112.6 | -150.47 | -151.94 | 1.46 | 0.19 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1009.9 | 28.2 | 74.17 | 73.54 | 0.64 | 0.17 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1009.9 | 64.7 | 59.14 | 58.92 | 0.22 | 0.08 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1009.9 | 148.5 | 35.49 | 34.31 | 1.18 | 0.59 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1009.9 | 340.9 | -0.06 | -2.97 | 2.91 | 1.46 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1009.9 | 645.8 | -39.15 | -40.23 | 1.07 | 0.53 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1009.9 | 1009.9 | -69.65 | -71.00 | 1.36 | 0.38 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1009.9 | 1499.4 | -100.32 | -101.25 | 0.93 | 0.18 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1009.9 | 2112.6 | -128.53 | -129.56 | 1.03 | 0.16 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1499.4 | 28.2 | 99.37 | 98.72 | 0.65 | 0.13 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1499.4 | 64.7 | 84.44 | 84.27 | 0.17 | 0.04 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1499.4 | 148.5 | 60.90 | 59.87 | 1.03 | 0.34 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1499.4 | 340.9 | 25.37 | 22.63 | 2.74 | 1.37 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1499.4 | 645.8 | -13.77 | -14.58 | 0.81 | 0.40 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1499.4 | 1009.9 | -44.31 | -45.25 | 0.95 | 0.42 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1499.4 | 1499.4 | -74.96 | -75.62 | 0.66 | 0.17 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 1499.4 | 2112.6 | -103.09 | -103.82 | 0.73 | 0.14 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 2112.6 | 28.2 | 126.46 | 125.91 | 0.54 | 0.09 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 2112.6 | 64.7 | 111.52 | 111.42 | 0.10 | 0.02 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 2112.6 | 148.5 | 88.12 | 87.38 | 0.75 | 0.17 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 2112.6 | 340.9 | 52.68 | 50.16 | 2.52 | 1.00 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 2112.6 | 645.8 | 13.61 | 13.11 | 0.51 | 0.25 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 2112.6 | 1009.9 | -16.76 | -17.53 | 0.77 | 0.38 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 2112.6 | 1499.4 | -47.32 | -47.65 | 0.32 | 0.14 |
| sg13g2_dllrq_1 | typ | recovery_rising-RESET_B-rise | 2112.6 | 2112.6 | -75.41 | -75.84 | 0.43 | 0.11 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 42.7 | 41.35 | 41.92 | 0.57 | 0.27 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 148.5 | 75.80 | 75.01 | 0.79 | 0.21 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 340.9 | 112.18 | 113.04 | 0.86 | 0.15 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 645.8 | 152.40 | 151.17 | 1.23 | 0.16 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 1009.9 | 183.71 | 182.79 | 0.92 | 0.10 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 225.91 | 227.76 | 1.85 | 0.16 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 148.5 | 42.7 | 18.08 | 19.63 | 1.54 | 0.77 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 148.5 | 148.5 | 52.32 | 52.57 | 0.25 | 0.10 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 148.5 | 340.9 | 88.34 | 90.37 | 2.03 | 0.45 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 148.5 | 645.8 | 128.19 | 128.24 | 0.05 | 0.01 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 148.5 | 1009.9 | 159.33 | 159.54 | 0.21 | 0.03 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 148.5 | 1779.6 | 201.39 | 204.27 | 2.88 | 0.28 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 340.9 | 42.7 | -5.13 | -3.66 | 1.48 | 0.74 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 340.9 | 148.5 | 28.99 | 28.64 | 0.35 | 0.18 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 340.9 | 340.9 | 64.77 | 66.07 | 1.29 | 0.39 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 340.9 | 645.8 | 104.40 | 103.63 | 0.77 | 0.15 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 340.9 | 1009.9 | 135.38 | 135.01 | 0.37 | 0.05 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 340.9 | 1779.6 | 177.35 | 179.81 | 2.46 | 0.27 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 42.7 | -40.52 | -40.18 | 0.34 | 0.17 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 148.5 | -6.40 | 0.13 | 6.54 | 3.27 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 340.9 | 29.28 | 30.21 | 0.93 | 0.47 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 645.8 | 68.70 | 67.72 | 0.97 | 0.29 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 1009.9 | 99.51 | 98.58 | 0.93 | 0.19 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 807.6 | 1779.6 | 141.35 | 142.93 | 1.58 | 0.22 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1499.4 | 42.7 | -80.66 | -78.48 | 2.19 | 0.56 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1499.4 | 148.5 | -46.62 | -45.75 | 0.87 | 0.38 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1499.4 | 340.9 | -10.86 | -8.25 | 2.61 | 1.30 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1499.4 | 645.8 | 28.52 | 29.12 | 0.61 | 0.30 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1499.4 | 1009.9 | 59.23 | 60.91 | 1.68 | 0.55 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 1499.4 | 1779.6 | 100.88 | 104.43 | 3.54 | 0.68 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 2112.6 | 42.7 | -107.84 | -105.82 | 2.02 | 0.38 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 2112.6 | 148.5 | -73.89 | -73.22 | 0.67 | 0.18 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 2112.6 | 340.9 | -38.26 | -35.81 | 2.45 | 1.23 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 2112.6 | 645.8 | 1.02 | 1.54 | 0.53 | 0.26 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 2112.6 | 1009.9 | 31.62 | 32.35 | 0.72 | 0.36 |
| sg13g2_dllrq_1 | typ | removal_rising-RESET_B-rise | 2112.6 | 1779.6 | 73.19 | 76.45 | 3.26 | 0.85 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 42.7 | - | 182.02 | 183.34 | 1.32 | 0.14 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 148.5 | - | 227.87 | 225.65 | 2.23 | 0.20 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 340.9 | - | 321.92 | 326.20 | 4.28 | 0.26 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 807.6 | - | 502.76 | 516.66 | 13.90 | 0.54 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-rise | 1779.6 | - | 763.61 | 777.21 | 13.61 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 42.7 | - | 216.57 | 211.18 | 5.39 | 0.51 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 148.5 | - | 238.68 | 235.29 | 3.39 | 0.29 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 340.9 | - | 326.34 | 333.11 | 6.77 | 0.41 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 807.6 | - | 472.72 | 486.83 | 14.11 | 0.58 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-CLK-fall | 1779.6 | - | 655.87 | 667.54 | 11.67 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 42.7 | -64.01 | -64.42 | 0.41 | 0.13 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 148.5 | -43.01 | -43.86 | 0.86 | 0.39 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 340.9 | -19.03 | -19.13 | 0.10 | 0.05 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 807.6 | 20.81 | 21.85 | 1.04 | 0.52 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 42.7 | 1779.6 | 81.18 | 82.19 | 1.00 | 0.24 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 148.5 | 42.7 | -110.31 | -110.70 | 0.40 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 148.5 | 148.5 | -92.75 | -93.98 | 1.23 | 0.26 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 148.5 | 340.9 | -70.87 | -71.45 | 0.58 | 0.16 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 148.5 | 807.6 | -31.70 | -30.81 | 0.89 | 0.45 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 148.5 | 1779.6 | 28.83 | 30.14 | 1.31 | 0.66 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 340.9 | 42.7 | -166.50 | -168.13 | 1.63 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 340.9 | 148.5 | -154.35 | -159.37 | 5.02 | 0.63 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 340.9 | 340.9 | -138.15 | -141.63 | 3.48 | 0.49 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 340.9 | 807.6 | -101.57 | -103.54 | 1.97 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 340.9 | 1779.6 | -42.04 | -43.56 | 1.52 | 0.70 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 807.6 | 42.7 | -255.61 | -260.86 | 5.26 | 0.40 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 807.6 | 148.5 | -250.79 | -258.43 | 7.64 | 0.59 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 807.6 | 340.9 | -247.48 | -260.40 | 12.92 | 0.99 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 807.6 | 807.6 | -220.41 | -227.96 | 7.56 | 0.66 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 807.6 | 1779.6 | -163.57 | -170.09 | 6.52 | 0.77 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 42.7 | -375.48 | -380.67 | 5.20 | 0.27 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 148.5 | -378.95 | -383.91 | 4.96 | 0.26 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 340.9 | -394.75 | -411.01 | 16.25 | 0.79 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 807.6 | -390.72 | -401.68 | 10.96 | 0.55 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-rise | 1779.6 | 1779.6 | -340.92 | -347.49 | 6.58 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 28.2 | -32.03 | -32.77 | 0.74 | 0.37 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 64.7 | -13.90 | -14.15 | 0.25 | 0.13 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 148.5 | 17.51 | 17.75 | 0.24 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 340.9 | 72.27 | 74.30 | 2.03 | 0.55 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 645.8 | 139.27 | 139.61 | 0.34 | 0.05 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 1009.9 | 197.01 | 197.70 | 0.68 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 1499.4 | 258.88 | 258.85 | 0.04 | 0.00 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 1939.4 | 305.78 | 304.83 | 0.95 | 0.06 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 42.7 | 2301.8 | 339.56 | 338.72 | 0.85 | 0.05 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 28.2 | -86.27 | -87.89 | 1.62 | 0.37 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 64.7 | -67.92 | -68.96 | 1.04 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 148.5 | -36.80 | -36.66 | 0.14 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 340.9 | 17.04 | 18.85 | 1.81 | 0.91 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 645.8 | 83.23 | 83.53 | 0.31 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 1009.9 | 140.88 | 141.75 | 0.87 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 1499.4 | 203.01 | 203.26 | 0.25 | 0.02 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 1939.4 | 250.20 | 249.44 | 0.75 | 0.06 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 148.5 | 2301.8 | 284.14 | 283.39 | 0.75 | 0.05 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 28.2 | -155.18 | -160.30 | 5.13 | 0.64 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 64.7 | -139.36 | -143.97 | 4.61 | 0.64 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 148.5 | -110.47 | -113.75 | 3.28 | 0.58 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 340.9 | -58.56 | -59.48 | 0.91 | 0.31 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 645.8 | 5.93 | 3.65 | 2.28 | 1.14 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 1009.9 | 62.63 | 60.83 | 1.80 | 0.59 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 1499.4 | 124.21 | 121.74 | 2.47 | 0.41 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 1939.4 | 171.26 | 167.96 | 3.30 | 0.39 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 340.9 | 2301.8 | 205.17 | 202.18 | 3.00 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 28.2 | -233.89 | -235.94 | 2.05 | 0.17 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 64.7 | -223.78 | -226.51 | 2.72 | 0.24 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 148.5 | -201.21 | -203.46 | 2.24 | 0.22 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 340.9 | -154.63 | -154.40 | 0.23 | 0.03 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 645.8 | -93.59 | -94.26 | 0.67 | 0.14 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 1009.9 | -38.93 | -39.17 | 0.24 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 1499.4 | 20.94 | 20.23 | 0.70 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 1939.4 | 67.08 | 65.42 | 1.67 | 0.51 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 645.8 | 2301.8 | 100.66 | 98.99 | 1.67 | 0.34 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 28.2 | -295.39 | -297.21 | 1.81 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 64.7 | -290.87 | -294.00 | 3.14 | 0.21 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 148.5 | -277.25 | -281.73 | 4.48 | 0.32 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 340.9 | -239.90 | -241.83 | 1.92 | 0.16 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 645.8 | -184.80 | -186.59 | 1.80 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 1009.9 | -133.30 | -134.69 | 1.39 | 0.21 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 1499.4 | -76.05 | -77.89 | 1.84 | 0.47 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 1939.4 | -31.36 | -33.89 | 2.53 | 1.27 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1009.9 | 2301.8 | 1.55 | -0.74 | 2.28 | 1.14 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 28.2 | -381.69 | -387.90 | 6.20 | 0.32 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 64.7 | -383.18 | -390.39 | 7.21 | 0.37 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 148.5 | -382.75 | -394.59 | 11.84 | 0.60 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 340.9 | -364.88 | -376.77 | 11.89 | 0.63 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 645.8 | -324.68 | -334.84 | 10.16 | 0.61 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 1009.9 | -281.06 | -290.63 | 9.57 | 0.66 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 1499.4 | -230.30 | -240.09 | 9.79 | 0.82 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 1939.4 | -189.30 | -199.66 | 10.36 | 1.04 |
| sg13g2_dfrbp_1 | mission_low | hold_rising-D-fall | 1779.6 | 2301.8 | -158.23 | -168.52 | 10.29 | 1.22 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 28.2 | 42.7 | 194.16 | 191.13 | 3.04 | 0.32 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 28.2 | 148.5 | 152.00 | 150.56 | 1.44 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 28.2 | 340.9 | 115.96 | 114.75 | 1.21 | 0.21 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 28.2 | 807.6 | 62.75 | 60.47 | 2.28 | 0.75 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 28.2 | 1499.4 | 2.06 | 2.32 | 0.27 | 0.13 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 28.2 | 2112.6 | -37.79 | -37.62 | 0.17 | 0.08 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 64.7 | 42.7 | 215.79 | 212.12 | 3.66 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 64.7 | 148.5 | 173.64 | 171.33 | 2.31 | 0.27 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 64.7 | 340.9 | 137.42 | 135.39 | 2.03 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 64.7 | 807.6 | 83.95 | 80.89 | 3.06 | 0.76 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 64.7 | 1499.4 | 23.11 | 22.69 | 0.42 | 0.21 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 64.7 | 2112.6 | -16.89 | -17.59 | 0.70 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 148.5 | 42.7 | 260.03 | 257.20 | 2.83 | 0.22 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 148.5 | 148.5 | 217.57 | 215.76 | 1.80 | 0.17 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 148.5 | 340.9 | 180.27 | 178.75 | 1.52 | 0.17 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 148.5 | 807.6 | 125.69 | 123.15 | 2.54 | 0.41 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 148.5 | 1499.4 | 64.27 | 64.64 | 0.37 | 0.11 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 148.5 | 2112.6 | 23.97 | 23.95 | 0.02 | 0.01 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 340.9 | 42.7 | 345.82 | 345.79 | 0.03 | 0.00 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 340.9 | 148.5 | 302.20 | 303.34 | 1.15 | 0.08 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 340.9 | 340.9 | 261.83 | 262.72 | 0.90 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 340.9 | 807.6 | 203.74 | 202.98 | 0.76 | 0.08 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 340.9 | 1499.4 | 140.08 | 142.81 | 2.74 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 340.9 | 2112.6 | 99.08 | 101.68 | 2.60 | 0.51 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 42.7 | 504.13 | 510.39 | 6.26 | 0.25 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 148.5 | 457.85 | 465.30 | 7.44 | 0.32 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 340.9 | 411.76 | 417.57 | 5.81 | 0.28 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 807.6 | 345.59 | 348.66 | 3.07 | 0.18 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 1499.4 | 275.27 | 282.63 | 7.36 | 0.52 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 807.6 | 2112.6 | 231.93 | 239.21 | 7.28 | 0.61 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 42.7 | 746.96 | 755.10 | 8.14 | 0.22 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 148.5 | 696.53 | 705.48 | 8.94 | 0.25 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 340.9 | 642.44 | 648.69 | 6.26 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 807.6 | 563.57 | 566.54 | 2.97 | 0.10 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 1499.4 | 481.49 | 488.93 | 7.44 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-rise | 1779.6 | 2112.6 | 432.91 | 439.89 | 6.98 | 0.32 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 42.7 | - | 160.34 | 153.42 | 6.93 | 0.90 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 148.5 | - | 234.34 | 236.50 | 2.16 | 0.18 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 340.9 | - | 368.10 | 375.97 | 7.87 | 0.42 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 807.6 | - | 590.29 | 608.09 | 17.79 | 0.59 |
| sg13g2_dfrbp_1 | mission_low | min_pulse_width-RESET_B-fall | 1779.6 | - | 896.53 | 914.08 | 17.55 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 42.7 | 216.75 | 215.72 | 1.04 | 0.10 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 225.0 | 165.24 | 158.65 | 6.59 | 0.83 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 85.89 | 85.49 | 0.40 | 0.09 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | 9.01 | 8.06 | 0.95 | 0.48 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 42.7 | 273.73 | 271.22 | 2.51 | 0.18 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 225.0 | 221.78 | 213.16 | 8.62 | 0.81 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 807.6 | 141.31 | 138.98 | 2.33 | 0.34 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 1779.6 | 64.20 | 61.44 | 2.76 | 0.90 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 42.7 | 357.96 | 357.97 | 0.02 | 0.00 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 225.0 | 304.58 | 297.62 | 6.96 | 0.47 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 807.6 | 220.55 | 220.11 | 0.44 | 0.04 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 1779.6 | 142.36 | 141.93 | 0.43 | 0.06 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 42.7 | 517.71 | 523.61 | 5.90 | 0.23 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 225.0 | 461.07 | 458.75 | 2.32 | 0.10 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 807.6 | 368.49 | 372.09 | 3.60 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | 286.00 | 290.30 | 4.30 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 42.7 | 771.97 | 779.36 | 7.39 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 225.0 | 710.26 | 708.26 | 2.00 | 0.06 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 603.65 | 606.22 | 2.58 | 0.08 |
| sg13g2_dfrbp_1 | mission_low | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 511.35 | 514.39 | 3.03 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 42.7 | -170.05 | -170.10 | 0.05 | 0.01 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 225.0 | -129.86 | -125.49 | 4.37 | 0.70 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 807.6 | -60.69 | -58.73 | 1.97 | 0.67 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 8.83 | 9.01 | 0.17 | 0.09 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 42.7 | -228.41 | -224.89 | 3.52 | 0.31 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 225.0 | -185.72 | -179.66 | 6.06 | 0.67 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 807.6 | -115.80 | -113.57 | 2.23 | 0.39 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 1779.6 | -46.20 | -44.20 | 2.00 | 0.91 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 42.7 | -309.78 | -308.88 | 0.91 | 0.06 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 225.0 | -265.62 | -262.50 | 3.12 | 0.24 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 807.6 | -193.47 | -193.28 | 0.19 | 0.02 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 1779.6 | -123.59 | -124.03 | 0.44 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 42.7 | -460.44 | -465.50 | 5.06 | 0.22 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 225.0 | -413.45 | -409.50 | 3.95 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 807.6 | -336.01 | -338.67 | 2.65 | 0.16 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 1779.6 | -264.33 | -269.84 | 5.51 | 0.41 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 42.7 | -693.76 | -699.99 | 6.22 | 0.18 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 225.0 | -643.52 | -644.73 | 1.21 | 0.04 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 807.6 | -558.31 | -562.06 | 3.75 | 0.13 |
| sg13g2_dfrbp_1 | mission_low | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -482.19 | -483.99 | 1.80 | 0.07 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 28.2 | 42.7 | 182.23 | 179.06 | 3.17 | 0.35 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 28.2 | 148.5 | 123.95 | 122.16 | 1.79 | 0.29 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 28.2 | 340.9 | 54.24 | 50.14 | 4.11 | 1.64 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 28.2 | 645.8 | -27.03 | -28.19 | 1.16 | 0.58 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 28.2 | 1009.9 | -97.09 | -98.88 | 1.79 | 0.36 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 28.2 | 1499.4 | -172.38 | -173.35 | 0.97 | 0.11 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 28.2 | 2112.6 | -246.44 | -247.63 | 1.18 | 0.10 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 64.7 | 42.7 | 204.50 | 201.06 | 3.44 | 0.34 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 64.7 | 148.5 | 146.37 | 144.20 | 2.17 | 0.30 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 64.7 | 340.9 | 76.70 | 72.22 | 4.48 | 1.24 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 64.7 | 645.8 | -4.78 | -6.33 | 1.55 | 0.78 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 64.7 | 1009.9 | -74.89 | -77.00 | 2.11 | 0.55 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 64.7 | 1499.4 | -150.25 | -151.77 | 1.53 | 0.20 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 64.7 | 2112.6 | -224.49 | -226.29 | 1.80 | 0.16 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 148.5 | 42.7 | 251.18 | 248.27 | 2.91 | 0.23 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 148.5 | 148.5 | 193.44 | 191.88 | 1.56 | 0.16 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 148.5 | 340.9 | 123.86 | 120.12 | 3.74 | 0.62 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 148.5 | 645.8 | 41.66 | 40.49 | 1.18 | 0.58 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 148.5 | 1009.9 | -28.96 | -30.69 | 1.73 | 0.87 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 148.5 | 1499.4 | -104.74 | -105.80 | 1.06 | 0.20 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 148.5 | 2112.6 | -179.46 | -180.83 | 1.36 | 0.15 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 340.9 | 42.7 | 342.49 | 342.48 | 0.01 | 0.00 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 340.9 | 148.5 | 285.60 | 287.36 | 1.76 | 0.12 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 340.9 | 340.9 | 216.29 | 215.91 | 0.38 | 0.03 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 340.9 | 645.8 | 133.16 | 134.88 | 1.72 | 0.25 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 340.9 | 1009.9 | 61.37 | 62.25 | 0.88 | 0.28 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 340.9 | 1499.4 | -15.36 | -13.90 | 1.46 | 0.73 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 340.9 | 2112.6 | -90.91 | -89.67 | 1.24 | 0.28 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 42.7 | 511.29 | 518.04 | 6.75 | 0.26 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 148.5 | 455.63 | 465.02 | 9.39 | 0.40 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 340.9 | 387.58 | 394.93 | 7.35 | 0.37 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 645.8 | 304.56 | 313.54 | 8.98 | 0.57 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 1009.9 | 231.86 | 239.97 | 8.11 | 0.68 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 1499.4 | 153.95 | 162.36 | 8.41 | 1.04 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 807.6 | 2112.6 | 77.16 | 84.96 | 7.80 | 1.84 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 42.7 | 769.15 | 776.65 | 7.50 | 0.19 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 148.5 | 713.61 | 724.05 | 10.44 | 0.29 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 340.9 | 647.39 | 656.11 | 8.71 | 0.27 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 645.8 | 566.45 | 577.45 | 11.00 | 0.38 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 1009.9 | 494.65 | 504.74 | 10.09 | 0.40 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 1499.4 | 416.86 | 427.41 | 10.54 | 0.49 |
| sg13g2_dfrbp_1 | mission_low | setup_rising-D-fall (left out) | 1779.6 | 2112.6 | 339.56 | 349.59 | 10.03 | 0.57 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 42.7 | - | 120.27 | 124.03 | 3.75 | 0.61 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 148.5 | - | 188.89 | 190.81 | 1.92 | 0.20 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 340.9 | - | 280.62 | 285.74 | 5.11 | 0.36 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 807.6 | - | 432.24 | 444.09 | 11.85 | 0.53 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-rise | 1779.6 | - | 642.80 | 653.49 | 10.69 | 0.33 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 42.7 | - | 157.55 | 150.33 | 7.22 | 0.96 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 148.5 | - | 208.11 | 208.11 | 0.00 | 0.00 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 340.9 | - | 309.39 | 316.96 | 7.57 | 0.48 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 807.6 | - | 471.54 | 480.74 | 9.20 | 0.38 |
| sg13g2_lgcp_1 | mission_low | min_pulse_width-CLK-fall | 1779.6 | - | 681.01 | 707.87 | 26.87 | 0.76 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 42.7 | 42.7 | -89.58 | -86.26 | 3.32 | 0.77 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 42.7 | 225.0 | -67.38 | -68.06 | 0.68 | 0.20 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 42.7 | 807.6 | -40.42 | -41.46 | 1.04 | 0.50 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 42.7 | 1779.6 | -17.63 | -16.00 | 1.63 | 0.82 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 148.5 | 42.7 | -141.41 | -138.04 | 3.37 | 0.49 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 148.5 | 225.0 | -115.91 | -113.21 | 2.70 | 0.48 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 148.5 | 807.6 | -86.14 | -84.18 | 1.96 | 0.47 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 148.5 | 1779.6 | -63.41 | -63.38 | 0.03 | 0.01 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 340.9 | 42.7 | -212.92 | -212.21 | 0.71 | 0.07 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 340.9 | 225.0 | -182.10 | -178.82 | 3.28 | 0.37 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 340.9 | 807.6 | -144.15 | -144.00 | 0.15 | 0.02 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 340.9 | 1779.6 | -120.12 | -121.57 | 1.45 | 0.24 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 807.6 | 42.7 | -337.79 | -342.51 | 4.72 | 0.28 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 807.6 | 225.0 | -300.14 | -300.79 | 0.64 | 0.04 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 807.6 | 807.6 | -248.88 | -240.86 | 8.01 | 0.67 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 807.6 | 1779.6 | -217.34 | -218.84 | 1.50 | 0.14 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 1779.6 | 42.7 | -519.87 | -524.30 | 4.43 | 0.17 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 1779.6 | 225.0 | -476.20 | -476.30 | 0.09 | 0.00 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 1779.6 | 807.6 | -411.86 | -414.23 | 2.38 | 0.11 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-rise | 1779.6 | 1779.6 | -368.59 | -370.86 | 2.26 | 0.12 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 42.7 | -48.80 | -46.61 | 2.19 | 0.94 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 148.5 | -1.20 | -1.54 | 0.34 | 0.17 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 340.9 | 54.60 | 56.57 | 1.97 | 0.70 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 645.8 | 118.70 | 118.32 | 0.38 | 0.06 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 1009.9 | 169.84 | 169.52 | 0.32 | 0.04 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 42.7 | 1779.6 | 242.85 | 246.01 | 3.15 | 0.26 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 148.5 | 42.7 | -95.55 | -93.92 | 1.62 | 0.35 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 148.5 | 148.5 | -48.77 | -48.19 | 0.58 | 0.24 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 148.5 | 340.9 | 7.64 | 10.17 | 2.52 | 1.26 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 148.5 | 645.8 | 73.76 | 74.49 | 0.73 | 0.19 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 148.5 | 1009.9 | 127.67 | 129.06 | 1.39 | 0.21 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 148.5 | 1779.6 | 203.30 | 208.71 | 5.40 | 0.52 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 340.9 | 42.7 | -156.69 | -156.76 | 0.07 | 0.01 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 340.9 | 148.5 | -112.75 | -115.30 | 2.55 | 0.44 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 340.9 | 340.9 | -55.46 | -54.83 | 0.62 | 0.23 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 340.9 | 645.8 | 13.19 | 11.78 | 1.41 | 0.70 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 340.9 | 1009.9 | 70.18 | 69.78 | 0.40 | 0.12 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 340.9 | 1779.6 | 150.73 | 155.63 | 4.91 | 0.63 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 42.7 | -252.50 | -258.59 | 6.09 | 0.47 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 148.5 | -215.34 | -225.48 | 10.14 | 0.90 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 340.9 | -161.21 | -167.86 | 6.65 | 0.79 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 645.8 | -91.01 | -97.17 | 6.16 | 1.27 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 1009.9 | -30.56 | -35.94 | 5.38 | 2.69 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 807.6 | 1779.6 | 56.17 | 56.52 | 0.35 | 0.12 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 42.7 | -370.91 | -378.05 | 7.15 | 0.38 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 148.5 | -344.26 | -353.47 | 9.21 | 0.52 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 340.9 | -299.31 | -308.48 | 9.16 | 0.59 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 645.8 | -234.08 | -243.05 | 8.97 | 0.74 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 1009.9 | -172.23 | -178.19 | 5.96 | 0.67 |
| sg13g2_lgcp_1 | mission_low | hold_rising-GATE-fall | 1779.6 | 1779.6 | -80.01 | -80.29 | 0.28 | 0.07 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 42.7 | 149.20 | 144.37 | 4.84 | 0.67 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 148.5 | 108.04 | 107.09 | 0.95 | 0.18 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 340.9 | 88.43 | 88.90 | 0.46 | 0.10 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 807.6 | 73.72 | 73.37 | 0.35 | 0.09 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 42.7 | 1779.6 | 68.11 | 70.00 | 1.89 | 0.54 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 148.5 | 42.7 | 202.43 | 196.43 | 6.00 | 0.61 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 148.5 | 148.5 | 160.04 | 158.00 | 2.05 | 0.26 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 148.5 | 340.9 | 137.04 | 134.95 | 2.08 | 0.31 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 148.5 | 807.6 | 120.39 | 118.25 | 2.13 | 0.36 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 148.5 | 1779.6 | 114.57 | 115.07 | 0.50 | 0.09 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 340.9 | 42.7 | 277.30 | 273.60 | 3.69 | 0.27 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 340.9 | 148.5 | 233.39 | 233.38 | 0.01 | 0.00 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 340.9 | 340.9 | 205.24 | 204.07 | 1.18 | 0.12 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 340.9 | 807.6 | 183.23 | 180.89 | 2.34 | 0.26 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 340.9 | 1779.6 | 175.02 | 176.59 | 1.56 | 0.18 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 807.6 | 42.7 | 410.71 | 412.68 | 1.97 | 0.10 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 807.6 | 148.5 | 364.54 | 369.46 | 4.92 | 0.27 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 807.6 | 340.9 | 329.91 | 332.91 | 2.99 | 0.18 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 807.6 | 807.6 | 299.50 | 299.51 | 0.01 | 0.00 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 807.6 | 1779.6 | 284.71 | 288.14 | 3.43 | 0.24 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 42.7 | 608.84 | 611.08 | 2.25 | 0.07 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 148.5 | 559.76 | 563.58 | 3.83 | 0.14 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 340.9 | 518.09 | 519.72 | 1.63 | 0.06 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 807.6 | 478.84 | 477.21 | 1.63 | 0.07 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-rise | 1779.6 | 1779.6 | 456.02 | 459.57 | 3.55 | 0.15 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 28.2 | 71.02 | 71.59 | 0.57 | 0.16 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 64.7 | 51.56 | 52.09 | 0.54 | 0.21 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 148.5 | 21.52 | 21.93 | 0.41 | 0.20 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 340.9 | -32.45 | -34.53 | 2.08 | 1.04 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 645.8 | -98.56 | -98.97 | 0.40 | 0.08 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 1009.9 | -152.08 | -153.17 | 1.09 | 0.14 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 1499.2 | -205.65 | -205.76 | 0.12 | 0.01 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 1938.7 | -244.00 | -242.99 | 1.01 | 0.08 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 28.2 | 2301.2 | -270.46 | -269.41 | 1.05 | 0.08 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 28.2 | 89.75 | 89.23 | 0.53 | 0.12 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 64.7 | 70.20 | 69.99 | 0.21 | 0.06 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 148.5 | 40.09 | 39.43 | 0.65 | 0.33 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 340.9 | -13.50 | -16.41 | 2.91 | 1.45 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 645.8 | -79.49 | -80.85 | 1.36 | 0.34 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 1009.9 | -133.74 | -135.83 | 2.09 | 0.31 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 1499.2 | -188.27 | -189.43 | 1.17 | 0.12 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 1938.7 | -227.19 | -227.15 | 0.05 | 0.00 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 64.7 | 2301.2 | -253.87 | -253.86 | 0.01 | 0.00 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 28.2 | 124.95 | 125.16 | 0.22 | 0.03 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 64.7 | 105.20 | 106.01 | 0.81 | 0.15 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 148.5 | 75.17 | 75.43 | 0.26 | 0.07 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 340.9 | 21.81 | 19.95 | 1.86 | 0.93 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 645.8 | -44.19 | -44.61 | 0.42 | 0.19 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 1009.9 | -99.46 | -100.60 | 1.13 | 0.23 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 1499.2 | -155.77 | -156.30 | 0.53 | 0.07 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 1938.7 | -196.16 | -195.74 | 0.42 | 0.04 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 148.5 | 2301.2 | -223.79 | -223.61 | 0.18 | 0.02 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 28.2 | 188.99 | 191.57 | 2.58 | 0.27 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 64.7 | 168.85 | 171.78 | 2.93 | 0.34 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 148.5 | 138.86 | 141.28 | 2.42 | 0.34 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 340.9 | 85.83 | 86.31 | 0.48 | 0.11 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 645.8 | 19.87 | 21.76 | 1.90 | 0.95 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 1009.9 | -36.41 | -35.47 | 0.94 | 0.47 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 1499.2 | -94.79 | -93.13 | 1.65 | 0.35 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 1938.7 | -137.17 | -134.89 | 2.28 | 0.34 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 340.9 | 2301.2 | -166.40 | -164.20 | 2.20 | 0.27 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 28.2 | 269.04 | 270.19 | 1.16 | 0.09 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 64.7 | 248.61 | 249.90 | 1.29 | 0.10 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 148.5 | 218.44 | 219.10 | 0.66 | 0.06 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 340.9 | 165.98 | 165.24 | 0.75 | 0.09 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 645.8 | 100.49 | 100.71 | 0.21 | 0.04 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 1009.9 | 43.63 | 43.37 | 0.25 | 0.12 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 1499.2 | -16.19 | -15.99 | 0.20 | 0.10 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 1938.7 | -60.14 | -58.75 | 1.39 | 0.47 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 645.8 | 2301.2 | -90.67 | -89.46 | 1.21 | 0.27 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 28.2 | 338.20 | 340.27 | 2.06 | 0.12 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 64.7 | 317.67 | 319.72 | 2.05 | 0.13 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 148.5 | 287.37 | 288.80 | 1.43 | 0.10 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 340.9 | 235.47 | 235.51 | 0.04 | 0.00 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 645.8 | 170.68 | 171.83 | 1.15 | 0.13 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 1009.9 | 113.72 | 114.28 | 0.57 | 0.10 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 1499.2 | 53.50 | 54.73 | 1.22 | 0.45 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 1938.7 | 8.86 | 11.09 | 2.23 | 1.12 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1009.9 | 2301.2 | -22.41 | -20.33 | 2.08 | 1.04 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 28.2 | 436.26 | 444.24 | 7.98 | 0.36 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 64.7 | 415.21 | 423.57 | 8.36 | 0.39 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 148.5 | 384.81 | 392.49 | 7.68 | 0.39 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 340.9 | 333.54 | 340.03 | 6.50 | 0.38 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 645.8 | 269.79 | 277.77 | 7.98 | 0.57 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 1009.9 | 213.22 | 220.49 | 7.27 | 0.66 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 1499.2 | 152.84 | 160.83 | 7.99 | 0.99 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 1938.7 | 107.86 | 117.05 | 9.20 | 1.57 |
| sg13g2_lgcp_1 | mission_low | setup_rising-GATE-fall (left out) | 1779.6 | 2301.2 | 76.13 | 85.24 | 9.11 | 2.14 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 42.7 | 42.7 | -141.03 | -141.28 | 0.25 | 0.04 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 42.7 | 225.0 | -116.75 | -119.57 | 2.82 | 0.47 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 42.7 | 807.6 | -82.96 | -84.74 | 1.79 | 0.42 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 42.7 | 1779.6 | -49.25 | -50.81 | 1.56 | 0.61 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 148.5 | 42.7 | -192.71 | -190.95 | 1.76 | 0.18 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 148.5 | 225.0 | -168.38 | -167.48 | 0.90 | 0.11 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 148.5 | 807.6 | -134.92 | -134.73 | 0.19 | 0.03 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 148.5 | 1779.6 | -101.17 | -100.45 | 0.72 | 0.14 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 340.9 | 42.7 | -255.09 | -255.40 | 0.32 | 0.02 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 340.9 | 225.0 | -230.27 | -231.17 | 0.90 | 0.08 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 340.9 | 807.6 | -196.69 | -198.85 | 2.16 | 0.22 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 340.9 | 1779.6 | -163.63 | -165.25 | 1.62 | 0.20 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 807.6 | 42.7 | -357.67 | -361.98 | 4.31 | 0.24 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 807.6 | 225.0 | -331.38 | -334.14 | 2.75 | 0.16 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 807.6 | 807.6 | -296.19 | -302.02 | 5.82 | 0.39 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 807.6 | 1779.6 | -264.52 | -270.45 | 5.93 | 0.44 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 1779.6 | 42.7 | -504.68 | -507.86 | 3.18 | 0.13 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 1779.6 | 225.0 | -475.43 | -475.80 | 0.37 | 0.02 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 1779.6 | 807.6 | -436.06 | -440.21 | 4.15 | 0.19 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-rise | 1779.6 | 1779.6 | -405.56 | -410.71 | 5.15 | 0.25 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 42.7 | 42.7 | 151.86 | 152.02 | 0.16 | 0.02 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 42.7 | 225.0 | 142.23 | 139.14 | 3.09 | 0.44 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 42.7 | 807.6 | 183.45 | 181.34 | 2.11 | 0.23 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 42.7 | 1779.6 | 283.29 | 273.49 | 9.80 | 0.72 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 148.5 | 42.7 | 202.64 | 200.63 | 2.02 | 0.20 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 148.5 | 225.0 | 190.44 | 185.36 | 5.08 | 0.55 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 148.5 | 807.6 | 220.90 | 217.80 | 3.10 | 0.28 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 148.5 | 1779.6 | 303.39 | 294.65 | 8.74 | 0.59 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 340.9 | 42.7 | 264.19 | 264.24 | 0.05 | 0.00 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 340.9 | 225.0 | 249.07 | 245.55 | 3.52 | 0.29 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 340.9 | 807.6 | 268.01 | 266.47 | 1.54 | 0.12 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 340.9 | 1779.6 | 333.84 | 326.93 | 6.91 | 0.42 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 807.6 | 42.7 | 365.80 | 369.75 | 3.94 | 0.21 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 807.6 | 225.0 | 346.40 | 345.64 | 0.76 | 0.04 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 807.6 | 807.6 | 349.75 | 350.75 | 1.01 | 0.06 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 807.6 | 1779.6 | 394.66 | 390.08 | 4.58 | 0.23 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 1779.6 | 42.7 | 511.95 | 515.85 | 3.90 | 0.15 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 1779.6 | 225.0 | 486.96 | 485.21 | 1.75 | 0.07 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 1779.6 | 807.6 | 472.37 | 473.37 | 1.00 | 0.04 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-rise | 1779.6 | 1779.6 | 495.10 | 492.21 | 2.89 | 0.12 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 42.7 | 65.49 | 65.72 | 0.23 | 0.07 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 148.5 | 18.18 | 18.55 | 0.38 | 0.19 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 340.9 | -41.25 | -43.63 | 2.38 | 1.09 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 645.8 | -109.51 | -109.34 | 0.17 | 0.03 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 1009.9 | -164.27 | -164.71 | 0.44 | 0.05 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 42.7 | 1779.6 | -239.84 | -245.46 | 5.62 | 0.46 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 148.5 | 42.7 | 112.75 | 112.59 | 0.16 | 0.03 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 148.5 | 148.5 | 65.07 | 64.98 | 0.08 | 0.03 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 148.5 | 340.9 | 5.55 | 2.80 | 2.75 | 1.37 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 148.5 | 645.8 | -63.16 | -63.51 | 0.35 | 0.11 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 148.5 | 1009.9 | -118.52 | -119.47 | 0.96 | 0.16 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 148.5 | 1779.6 | -195.66 | -201.67 | 6.00 | 0.60 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 340.9 | 42.7 | 170.18 | 171.90 | 1.72 | 0.20 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 340.9 | 148.5 | 121.63 | 123.54 | 1.92 | 0.31 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 340.9 | 340.9 | 61.48 | 60.79 | 0.68 | 0.23 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 340.9 | 645.8 | -8.17 | -6.68 | 1.49 | 0.74 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 340.9 | 1009.9 | -64.52 | -63.46 | 1.06 | 0.33 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 340.9 | 1779.6 | -143.50 | -147.49 | 3.98 | 0.54 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 42.7 | 259.47 | 265.13 | 5.66 | 0.43 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 148.5 | 209.38 | 214.97 | 5.58 | 0.52 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 340.9 | 147.79 | 150.76 | 2.97 | 0.39 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 645.8 | 76.20 | 81.42 | 5.22 | 1.28 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 1009.9 | 18.08 | 22.58 | 4.50 | 2.25 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 807.6 | 1779.6 | -63.57 | -64.02 | 0.45 | 0.14 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 42.7 | 377.28 | 382.20 | 4.92 | 0.26 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 148.5 | 324.70 | 329.33 | 4.63 | 0.28 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 340.9 | 260.71 | 263.06 | 2.35 | 0.18 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 645.8 | 186.30 | 190.43 | 4.13 | 0.43 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 1009.9 | 125.43 | 128.98 | 3.55 | 0.55 |
| sg13g2_dlhq_1 | mission_low | setup_falling-D-fall | 1779.6 | 1779.6 | 40.04 | 38.64 | 1.40 | 0.70 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 42.7 | - | 129.21 | 130.09 | 0.88 | 0.14 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 148.5 | - | 186.88 | 187.70 | 0.82 | 0.09 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 340.9 | - | 281.91 | 287.60 | 5.69 | 0.40 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 807.6 | - | 440.49 | 454.23 | 13.74 | 0.61 |
| sg13g2_dlhq_1 | mission_low | min_pulse_width-GATE-rise | 1779.6 | - | 653.33 | 665.41 | 12.08 | 0.36 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 42.7 | -51.95 | -50.80 | 1.15 | 0.45 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 225.0 | 13.80 | 22.72 | 8.92 | 4.46 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 807.6 | 146.57 | 152.36 | 5.79 | 0.76 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 1376.1 | 230.60 | 229.46 | 1.14 | 0.10 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 1633.7 | 258.08 | 256.17 | 1.91 | 0.15 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 1939.2 | 287.11 | 286.70 | 0.41 | 0.03 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 42.7 | 2301.6 | 317.79 | 317.11 | 0.68 | 0.04 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 148.5 | 42.7 | -100.51 | -100.93 | 0.42 | 0.08 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 148.5 | 225.0 | -34.38 | -25.53 | 8.85 | 4.43 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 148.5 | 807.6 | 98.50 | 105.23 | 6.73 | 1.28 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 148.5 | 1376.1 | 182.61 | 181.02 | 1.59 | 0.18 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 148.5 | 1633.7 | 210.13 | 208.58 | 1.55 | 0.15 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 148.5 | 1939.2 | 239.19 | 237.89 | 1.30 | 0.11 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 148.5 | 2301.6 | 269.83 | 268.30 | 1.53 | 0.11 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 340.9 | 42.7 | -158.95 | -160.35 | 1.40 | 0.17 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 340.9 | 225.0 | -91.87 | -84.73 | 7.13 | 1.68 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 340.9 | 807.6 | 42.05 | 46.34 | 4.29 | 1.85 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 340.9 | 1376.1 | 126.66 | 122.95 | 3.71 | 0.60 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 340.9 | 1633.7 | 154.28 | 151.33 | 2.95 | 0.39 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 340.9 | 1939.2 | 183.46 | 181.76 | 1.69 | 0.19 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 340.9 | 2301.6 | 214.15 | 210.80 | 3.35 | 0.32 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 645.8 | 42.7 | -227.57 | -227.27 | 0.29 | 0.03 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 645.8 | 225.0 | -159.13 | -149.84 | 9.28 | 1.24 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 645.8 | 807.6 | -23.40 | -16.72 | 6.68 | 3.34 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 645.8 | 1376.1 | 62.11 | 60.78 | 1.33 | 0.44 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 645.8 | 1633.7 | 89.88 | 88.84 | 1.05 | 0.24 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 645.8 | 1939.2 | 119.25 | 117.85 | 1.40 | 0.24 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 645.8 | 2301.6 | 150.17 | 148.77 | 1.40 | 0.19 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1009.9 | 42.7 | -284.97 | -285.14 | 0.16 | 0.01 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1009.9 | 225.0 | -215.20 | -206.37 | 8.83 | 0.86 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1009.9 | 807.6 | -77.36 | -68.62 | 8.74 | 2.55 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1009.9 | 1376.1 | 9.33 | 7.80 | 1.53 | 0.77 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1009.9 | 1633.7 | 37.44 | 36.24 | 1.20 | 0.60 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1009.9 | 1939.2 | 67.02 | 68.20 | 1.18 | 0.35 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1009.9 | 2301.6 | 98.14 | 97.59 | 0.55 | 0.11 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1499.2 | 42.7 | -344.85 | -344.01 | 0.85 | 0.05 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1499.2 | 225.0 | -273.60 | -263.02 | 10.58 | 0.80 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1499.2 | 807.6 | -133.30 | -125.60 | 7.70 | 1.23 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1499.2 | 1376.1 | -45.15 | -45.91 | 0.75 | 0.33 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1499.2 | 1633.7 | -16.61 | -14.02 | 2.59 | 1.29 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1499.2 | 1939.2 | 13.41 | 12.53 | 0.88 | 0.44 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 1499.2 | 2301.6 | 44.94 | 45.83 | 0.88 | 0.39 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 2112.4 | 42.7 | -401.96 | -400.63 | 1.33 | 0.07 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 2112.4 | 225.0 | -329.26 | -318.98 | 10.28 | 0.64 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 2112.4 | 807.6 | -186.36 | -178.91 | 7.45 | 0.83 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 2112.4 | 1376.1 | -96.51 | -96.72 | 0.21 | 0.04 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 2112.4 | 1633.7 | -67.56 | -68.93 | 1.36 | 0.39 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 2112.4 | 1939.2 | -37.14 | -38.48 | 1.35 | 0.67 |
| sg13g2_dlhq_1 | mission_low | hold_falling-D-fall (left out) | 2112.4 | 2301.6 | -5.15 | -3.13 | 2.02 | 1.01 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 42.7 | -106.53 | -107.08 | 0.54 | 0.10 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 148.5 | -54.61 | -55.46 | 0.85 | 0.31 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 340.9 | 3.55 | 3.87 | 0.32 | 0.16 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 645.8 | 71.75 | 69.86 | 1.89 | 0.54 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 1009.9 | 125.37 | 123.60 | 1.77 | 0.29 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 42.7 | 1779.6 | 200.11 | 202.28 | 2.17 | 0.22 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 148.5 | 42.7 | -159.73 | -155.77 | 3.96 | 0.51 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 148.5 | 148.5 | -106.88 | -101.77 | 5.11 | 1.00 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 148.5 | 340.9 | -47.78 | -44.93 | 2.85 | 1.27 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 148.5 | 645.8 | 20.35 | 20.67 | 0.32 | 0.16 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 148.5 | 1009.9 | 74.30 | 75.11 | 0.81 | 0.22 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 148.5 | 1779.6 | 149.29 | 153.87 | 4.57 | 0.59 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 340.9 | 42.7 | -221.16 | -219.61 | 1.55 | 0.14 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 340.9 | 148.5 | -168.27 | -170.12 | 1.85 | 0.22 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 340.9 | 340.9 | -109.17 | -108.61 | 0.56 | 0.10 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 340.9 | 645.8 | -40.80 | -42.63 | 1.83 | 0.86 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 340.9 | 1009.9 | 13.85 | 12.66 | 1.19 | 0.59 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 340.9 | 1779.6 | 89.59 | 92.11 | 2.52 | 0.55 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 42.7 | -322.06 | -324.28 | 2.22 | 0.14 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 148.5 | -268.89 | -273.97 | 5.08 | 0.37 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 340.9 | -209.32 | -212.75 | 3.42 | 0.32 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 645.8 | -140.17 | -145.02 | 4.85 | 0.67 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 1009.9 | -84.25 | -87.69 | 3.44 | 0.79 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 807.6 | 1779.6 | -6.86 | -7.37 | 0.50 | 0.25 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 42.7 | -467.14 | -468.80 | 1.66 | 0.07 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 148.5 | -413.08 | -417.23 | 4.16 | 0.20 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 340.9 | -352.14 | -354.49 | 2.35 | 0.13 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 645.8 | -281.38 | -285.67 | 4.29 | 0.30 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 1009.9 | -223.44 | -227.46 | 4.02 | 0.35 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-rise | 1779.6 | 1779.6 | -143.15 | -142.27 | 0.88 | 0.12 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 42.7 | 42.7 | -130.11 | -129.61 | 0.49 | 0.08 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 42.7 | 225.0 | -108.99 | -109.01 | 0.02 | 0.00 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 42.7 | 807.6 | -78.65 | -79.02 | 0.37 | 0.09 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 42.7 | 1779.6 | -53.31 | -53.54 | 0.23 | 0.09 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 148.5 | 42.7 | -178.74 | -176.49 | 2.25 | 0.26 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 148.5 | 225.0 | -156.87 | -155.75 | 1.12 | 0.14 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 148.5 | 807.6 | -126.81 | -126.79 | 0.01 | 0.00 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 148.5 | 1779.6 | -101.35 | -101.00 | 0.35 | 0.07 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 340.9 | 42.7 | -237.70 | -236.68 | 1.02 | 0.09 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 340.9 | 225.0 | -213.69 | -214.93 | 1.24 | 0.12 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 340.9 | 807.6 | -183.61 | -185.75 | 2.14 | 0.23 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 340.9 | 1779.6 | -158.36 | -160.32 | 1.95 | 0.24 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 807.6 | 42.7 | -326.21 | -329.41 | 3.20 | 0.19 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 807.6 | 225.0 | -300.85 | -303.78 | 2.93 | 0.19 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 807.6 | 807.6 | -269.52 | -275.19 | 5.67 | 0.41 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 807.6 | 1779.6 | -244.70 | -250.73 | 6.03 | 0.48 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 1779.6 | 42.7 | -442.52 | -443.11 | 0.59 | 0.03 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 1779.6 | 225.0 | -414.54 | -416.00 | 1.46 | 0.07 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 1779.6 | 807.6 | -379.61 | -384.01 | 4.39 | 0.23 |
| sg13g2_dllrq_1 | mission_low | hold_rising-D-fall | 1779.6 | 1779.6 | -354.80 | -359.78 | 4.97 | 0.28 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 42.7 | 134.10 | 132.44 | 1.66 | 0.25 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 148.5 | 78.31 | 79.91 | 1.60 | 0.40 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 340.9 | 16.43 | 15.58 | 0.85 | 0.43 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 645.8 | -54.98 | -53.74 | 1.24 | 0.46 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 1009.9 | -110.05 | -109.14 | 0.91 | 0.17 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 42.7 | 1779.6 | -181.85 | -185.00 | 3.15 | 0.34 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 148.5 | 42.7 | 182.01 | 178.38 | 3.62 | 0.41 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 148.5 | 148.5 | 126.52 | 126.14 | 0.38 | 0.06 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 148.5 | 340.9 | 65.37 | 62.56 | 2.81 | 0.90 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 148.5 | 645.8 | -5.26 | -6.15 | 0.89 | 0.45 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 148.5 | 1009.9 | -60.47 | -61.88 | 1.40 | 0.45 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 148.5 | 1779.6 | -133.13 | -138.73 | 5.60 | 0.81 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 340.9 | 42.7 | 240.60 | 238.69 | 1.90 | 0.16 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 340.9 | 148.5 | 185.46 | 186.87 | 1.40 | 0.15 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 340.9 | 340.9 | 124.66 | 123.73 | 0.94 | 0.15 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 340.9 | 645.8 | 54.41 | 55.54 | 1.13 | 0.41 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 340.9 | 1009.9 | -1.25 | -0.66 | 0.59 | 0.30 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 340.9 | 1779.6 | -75.25 | -79.13 | 3.88 | 0.98 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 42.7 | 338.06 | 339.60 | 1.54 | 0.09 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 148.5 | 283.26 | 288.01 | 4.75 | 0.33 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 340.9 | 222.37 | 225.16 | 2.79 | 0.25 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 645.8 | 151.98 | 156.84 | 4.86 | 0.62 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 1009.9 | 95.36 | 99.64 | 4.28 | 0.86 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 807.6 | 1779.6 | 18.96 | 18.18 | 0.78 | 0.39 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 42.7 | 479.85 | 481.29 | 1.44 | 0.06 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 148.5 | 424.86 | 429.06 | 4.19 | 0.20 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 340.9 | 362.97 | 364.98 | 2.01 | 0.11 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 645.8 | 291.41 | 295.43 | 4.01 | 0.27 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 1009.9 | 233.00 | 236.53 | 3.53 | 0.30 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-rise | 1779.6 | 1779.6 | 153.07 | 151.30 | 1.77 | 0.23 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 42.7 | 42.7 | 145.29 | 141.88 | 3.40 | 0.48 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 42.7 | 225.0 | 131.21 | 127.83 | 3.38 | 0.53 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 42.7 | 807.6 | 157.00 | 152.87 | 4.13 | 0.54 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 42.7 | 1779.6 | 237.31 | 227.38 | 9.93 | 0.87 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 148.5 | 42.7 | 192.20 | 188.46 | 3.74 | 0.40 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 148.5 | 225.0 | 176.43 | 172.96 | 3.46 | 0.40 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 148.5 | 807.6 | 193.89 | 190.46 | 3.43 | 0.36 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 148.5 | 1779.6 | 259.70 | 251.84 | 7.86 | 0.62 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 340.9 | 42.7 | 248.58 | 246.92 | 1.66 | 0.13 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 340.9 | 225.0 | 230.90 | 229.26 | 1.64 | 0.14 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 340.9 | 807.6 | 239.95 | 238.51 | 1.44 | 0.12 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 340.9 | 1779.6 | 292.01 | 286.53 | 5.48 | 0.38 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 807.6 | 42.7 | 336.06 | 338.56 | 2.50 | 0.15 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 807.6 | 225.0 | 315.46 | 316.75 | 1.29 | 0.08 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 807.6 | 807.6 | 313.52 | 315.25 | 1.73 | 0.11 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 807.6 | 1779.6 | 349.26 | 346.96 | 2.30 | 0.13 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 1779.6 | 42.7 | 451.57 | 453.77 | 2.20 | 0.10 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 1779.6 | 225.0 | 426.89 | 426.67 | 0.22 | 0.01 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 1779.6 | 807.6 | 412.43 | 413.66 | 1.23 | 0.06 |
| sg13g2_dllrq_1 | mission_low | setup_rising-D-fall | 1779.6 | 1779.6 | 431.99 | 429.82 | 2.17 | 0.10 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 28.2 | - | 162.30 | 159.90 | 2.41 | 0.30 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 52.5 | - | 153.92 | 152.78 | 1.13 | 0.15 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 79.6 | - | 157.84 | 155.89 | 1.94 | 0.25 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 148.5 | - | 195.63 | 196.66 | 1.03 | 0.10 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 340.9 | - | 293.32 | 300.25 | 6.93 | 0.46 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 807.6 | - | 451.22 | 465.28 | 14.06 | 0.60 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-GATE_N-fall | 1779.6 | - | 658.51 | 669.65 | 11.14 | 0.33 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 42.7 | - | 131.59 | 129.21 | 2.39 | 0.37 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 148.5 | - | 215.86 | 219.74 | 3.88 | 0.35 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 340.9 | - | 329.40 | 335.88 | 6.47 | 0.39 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 807.6 | - | 501.44 | 518.26 | 16.82 | 0.65 |
| sg13g2_dllrq_1 | mission_low | min_pulse_width-RESET_B-fall | 1779.6 | - | 720.78 | 733.93 | 13.15 | 0.36 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 28.2 | 4.04 | -0.93 | 4.96 | 2.48 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 64.7 | -21.47 | -24.33 | 2.87 | 1.43 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 148.5 | -61.37 | -64.68 | 3.32 | 1.03 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 340.9 | -124.26 | -128.72 | 4.46 | 0.69 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 577.5 | -184.60 | -185.24 | 0.64 | 0.07 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 722.2 | -212.72 | -213.57 | 0.85 | 0.08 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 903.1 | -243.45 | -244.57 | 1.12 | 0.09 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 1129.4 | -276.74 | -278.27 | 1.52 | 0.11 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 1499.4 | -321.51 | -324.94 | 3.44 | 0.21 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 42.7 | 2112.6 | -382.13 | -386.56 | 4.43 | 0.23 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 28.2 | 24.25 | 21.18 | 3.06 | 1.53 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 64.7 | 1.35 | 0.77 | 0.58 | 0.29 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 148.5 | -35.02 | -36.99 | 1.97 | 0.99 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 340.9 | -95.14 | -99.49 | 4.35 | 0.87 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 577.5 | -154.29 | -155.55 | 1.26 | 0.16 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 722.2 | -182.24 | -183.65 | 1.41 | 0.15 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 903.1 | -212.97 | -214.68 | 1.71 | 0.16 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 1129.4 | -246.46 | -248.40 | 1.93 | 0.16 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 1499.4 | -291.95 | -295.49 | 3.54 | 0.24 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 148.5 | 2112.6 | -353.93 | -358.70 | 4.77 | 0.27 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 28.2 | 62.43 | 61.47 | 0.96 | 0.31 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 64.7 | 40.29 | 41.50 | 1.21 | 0.58 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 148.5 | 4.57 | 4.39 | 0.18 | 0.09 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 340.9 | -55.26 | -58.20 | 2.94 | 1.01 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 577.5 | -114.36 | -114.32 | 0.04 | 0.01 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 722.2 | -142.37 | -142.52 | 0.15 | 0.02 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 903.1 | -173.21 | -173.71 | 0.50 | 0.06 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 1129.4 | -206.90 | -207.83 | 0.93 | 0.09 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 1499.4 | -252.88 | -255.22 | 2.34 | 0.18 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 340.9 | 2112.6 | -315.94 | -319.19 | 3.26 | 0.20 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 28.2 | 112.07 | 109.95 | 2.11 | 0.38 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 64.7 | 90.12 | 89.87 | 0.25 | 0.05 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 148.5 | 54.63 | 52.72 | 1.91 | 0.73 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 340.9 | -5.11 | -9.74 | 4.63 | 2.32 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 577.5 | -64.26 | -65.82 | 1.56 | 0.47 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 722.2 | -92.24 | -94.13 | 1.90 | 0.40 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 903.1 | -123.05 | -125.30 | 2.24 | 0.36 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 1129.4 | -156.78 | -159.38 | 2.60 | 0.33 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 1499.4 | -202.96 | -206.81 | 3.84 | 0.37 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 645.8 | 2112.6 | -266.56 | -270.98 | 4.42 | 0.33 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 28.2 | 155.99 | 154.46 | 1.53 | 0.20 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 64.7 | 134.05 | 134.55 | 0.49 | 0.07 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 148.5 | 98.56 | 96.88 | 1.69 | 0.35 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 340.9 | 38.75 | 34.02 | 4.72 | 2.36 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 577.5 | -20.55 | -22.50 | 1.95 | 0.97 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 722.2 | -48.55 | -50.62 | 2.07 | 0.82 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 903.1 | -79.20 | -81.55 | 2.35 | 0.58 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 1129.4 | -112.80 | -115.50 | 2.71 | 0.47 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 1499.4 | -158.83 | -162.85 | 4.02 | 0.49 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1009.9 | 2112.6 | -222.27 | -227.02 | 4.75 | 0.42 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 28.2 | 203.19 | 200.96 | 2.23 | 0.22 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 64.7 | 181.21 | 181.43 | 0.22 | 0.02 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 148.5 | 145.79 | 144.36 | 1.44 | 0.20 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 340.9 | 85.85 | 81.33 | 4.52 | 1.11 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 577.5 | 26.39 | 24.56 | 1.83 | 0.91 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 722.2 | -1.81 | -4.02 | 2.21 | 1.11 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 903.1 | -32.57 | -35.10 | 2.53 | 1.27 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 1129.4 | -66.17 | -68.91 | 2.74 | 0.79 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 1499.4 | -112.07 | -115.86 | 3.79 | 0.65 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 1499.4 | 2112.6 | -175.24 | -179.61 | 4.37 | 0.49 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 28.2 | 251.21 | 248.69 | 2.51 | 0.20 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 64.7 | 229.15 | 229.35 | 0.20 | 0.02 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 148.5 | 193.85 | 193.12 | 0.73 | 0.08 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 340.9 | 133.80 | 130.19 | 3.61 | 0.55 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 577.5 | 74.21 | 73.69 | 0.52 | 0.14 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 722.2 | 45.99 | 45.11 | 0.88 | 0.39 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 903.1 | 14.92 | 13.72 | 1.20 | 0.60 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 1129.4 | -18.94 | -20.33 | 1.39 | 0.69 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 1499.4 | -64.99 | -67.59 | 2.59 | 0.77 |
| sg13g2_dllrq_1 | mission_low | recovery_rising-RESET_B-rise | 2112.6 | 2112.6 | -128.14 | -131.28 | 3.14 | 0.48 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 28.2 | 56.07 | 55.73 | 0.34 | 0.12 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 64.7 | 77.97 | 76.94 | 1.03 | 0.27 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 148.5 | 114.34 | 112.57 | 1.76 | 0.31 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 340.9 | 176.07 | 176.18 | 0.11 | 0.01 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 577.5 | 237.63 | 234.31 | 3.31 | 0.28 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 722.2 | 266.92 | 264.06 | 2.87 | 0.22 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 1009.9 | 314.56 | 313.37 | 1.20 | 0.08 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 408.54 | 412.62 | 4.08 | 0.20 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 28.2 | 18.35 | 20.05 | 1.70 | 0.85 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 64.7 | 40.45 | 40.96 | 0.51 | 0.25 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 148.5 | 76.42 | 77.26 | 0.84 | 0.22 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 340.9 | 137.37 | 140.16 | 2.80 | 0.40 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 577.5 | 198.16 | 197.16 | 1.00 | 0.10 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 722.2 | 227.14 | 230.01 | 2.87 | 0.25 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 1009.9 | 274.28 | 275.08 | 0.80 | 0.06 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 148.5 | 1779.6 | 367.50 | 373.34 | 5.83 | 0.31 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 28.2 | -25.27 | -24.85 | 0.42 | 0.21 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 64.7 | -3.15 | -5.22 | 2.07 | 1.03 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 148.5 | 32.77 | 31.78 | 0.99 | 0.50 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 340.9 | 93.55 | 97.27 | 3.72 | 0.77 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 577.5 | 154.08 | 151.80 | 2.28 | 0.30 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 722.2 | 182.86 | 180.58 | 2.28 | 0.25 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 1009.9 | 229.67 | 229.38 | 0.29 | 0.03 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 340.9 | 1779.6 | 322.30 | 326.94 | 4.64 | 0.28 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 28.2 | -95.10 | -97.55 | 2.44 | 0.50 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 64.7 | -73.03 | -75.45 | 2.42 | 0.64 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 148.5 | -37.24 | -41.06 | 3.82 | 1.86 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 340.9 | 23.35 | 21.51 | 1.85 | 0.92 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 577.5 | 83.67 | 78.21 | 5.46 | 1.40 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 722.2 | 112.25 | 106.83 | 5.42 | 1.02 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 1009.9 | 158.71 | 155.26 | 3.44 | 0.44 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 807.6 | 1779.6 | 250.84 | 252.35 | 1.50 | 0.12 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1499.4 | 28.2 | -172.38 | -170.39 | 1.99 | 0.23 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1499.4 | 64.7 | -150.29 | -148.95 | 1.34 | 0.18 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1499.4 | 148.5 | -114.50 | -113.89 | 0.61 | 0.11 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1499.4 | 340.9 | -53.97 | -51.24 | 2.73 | 1.07 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1499.4 | 577.5 | 6.20 | 5.67 | 0.53 | 0.26 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1499.4 | 722.2 | 34.70 | 34.18 | 0.52 | 0.26 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1499.4 | 1009.9 | 80.91 | 82.28 | 1.37 | 0.33 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 1499.4 | 1779.6 | 172.31 | 178.37 | 6.06 | 0.68 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 2112.6 | 28.2 | -222.45 | -220.23 | 2.22 | 0.20 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 2112.6 | 64.7 | -200.29 | -200.86 | 0.56 | 0.06 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 2112.6 | 148.5 | -164.59 | -164.17 | 0.42 | 0.05 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 2112.6 | 340.9 | -104.05 | -101.28 | 2.78 | 0.55 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 2112.6 | 577.5 | -43.86 | -44.60 | 0.73 | 0.33 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 2112.6 | 722.2 | -15.30 | -15.87 | 0.57 | 0.28 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 2112.6 | 1009.9 | 31.01 | 32.35 | 1.34 | 0.67 |
| sg13g2_dllrq_1 | mission_low | removal_rising-RESET_B-rise | 2112.6 | 1779.6 | 122.26 | 128.44 | 6.19 | 0.96 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 42.7 | - | 121.30 | 121.16 | 0.14 | 0.02 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 148.5 | - | 165.53 | 165.91 | 0.38 | 0.05 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 340.9 | - | 242.72 | 247.62 | 4.90 | 0.40 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 807.6 | - | 371.60 | 382.15 | 10.54 | 0.55 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-rise | 1779.6 | - | 549.48 | 558.30 | 8.82 | 0.32 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 42.7 | -47.52 | -48.02 | 0.50 | 0.21 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 148.5 | -31.73 | -32.78 | 1.05 | 0.53 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 340.9 | -13.74 | -14.26 | 0.52 | 0.26 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 807.6 | 16.72 | 17.37 | 0.65 | 0.33 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 42.7 | 1779.6 | 62.94 | 63.76 | 0.82 | 0.26 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 148.5 | 42.7 | -86.84 | -87.98 | 1.14 | 0.26 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 148.5 | 148.5 | -73.89 | -75.17 | 1.28 | 0.34 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 148.5 | 340.9 | -56.96 | -57.91 | 0.95 | 0.33 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 148.5 | 807.6 | -26.90 | -26.86 | 0.04 | 0.02 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 148.5 | 1779.6 | 19.66 | 19.93 | 0.27 | 0.13 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 340.9 | 42.7 | -131.15 | -133.25 | 2.10 | 0.32 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 340.9 | 148.5 | -124.08 | -128.25 | 4.17 | 0.65 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 340.9 | 340.9 | -110.17 | -112.82 | 2.65 | 0.47 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 340.9 | 807.6 | -81.30 | -83.00 | 1.70 | 0.41 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 340.9 | 1779.6 | -35.27 | -36.69 | 1.42 | 0.71 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 807.6 | 42.7 | -195.34 | -199.43 | 4.09 | 0.41 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 807.6 | 148.5 | -197.74 | -207.36 | 9.62 | 0.93 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 807.6 | 340.9 | -193.21 | -201.39 | 8.18 | 0.81 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 807.6 | 807.6 | -167.97 | -173.73 | 5.76 | 0.66 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 807.6 | 1779.6 | -123.20 | -128.50 | 5.30 | 0.83 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 42.7 | -275.25 | -278.27 | 3.03 | 0.22 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 148.5 | -288.42 | -293.97 | 5.55 | 0.38 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 340.9 | -300.49 | -313.02 | 12.53 | 0.80 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 807.6 | -286.69 | -292.76 | 6.07 | 0.41 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-rise | 1779.6 | 1779.6 | -244.89 | -249.51 | 4.61 | 0.37 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 42.7 | -19.35 | -18.12 | 1.23 | 0.62 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 148.5 | 15.33 | 15.68 | 0.35 | 0.18 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 340.9 | 55.91 | 57.87 | 1.95 | 0.67 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 807.6 | 118.43 | 122.64 | 4.22 | 0.69 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 1499.4 | 186.48 | 186.63 | 0.15 | 0.02 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 42.7 | 2112.6 | 230.99 | 231.28 | 0.29 | 0.03 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 148.5 | 42.7 | -64.54 | -64.53 | 0.01 | 0.00 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 148.5 | 148.5 | -30.42 | -30.76 | 0.33 | 0.17 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 148.5 | 340.9 | 9.52 | 10.61 | 1.09 | 0.54 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 148.5 | 807.6 | 71.75 | 74.98 | 3.23 | 0.86 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 148.5 | 1499.4 | 140.10 | 139.56 | 0.54 | 0.08 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 148.5 | 2112.6 | 184.99 | 184.63 | 0.36 | 0.04 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 340.9 | 42.7 | -118.11 | -121.64 | 3.54 | 0.58 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 340.9 | 148.5 | -88.48 | -91.30 | 2.82 | 0.62 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 340.9 | 340.9 | -50.53 | -51.63 | 1.10 | 0.43 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 340.9 | 807.6 | 9.89 | 10.94 | 1.05 | 0.52 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 340.9 | 1499.4 | 77.25 | 74.55 | 2.70 | 0.72 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 340.9 | 2112.6 | 122.29 | 119.81 | 2.48 | 0.41 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 645.8 | 42.7 | -177.05 | -179.78 | 2.74 | 0.30 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 645.8 | 148.5 | -156.86 | -158.33 | 1.47 | 0.19 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 645.8 | 340.9 | -123.56 | -123.25 | 0.31 | 0.05 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 645.8 | 807.6 | -66.99 | -64.88 | 2.10 | 0.65 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 645.8 | 1499.4 | -2.17 | -3.09 | 0.92 | 0.46 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 645.8 | 2112.6 | 42.39 | 41.61 | 0.77 | 0.37 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1009.9 | 42.7 | -222.30 | -225.69 | 3.39 | 0.30 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1009.9 | 148.5 | -212.66 | -215.57 | 2.91 | 0.27 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1009.9 | 340.9 | -185.99 | -187.10 | 1.11 | 0.12 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1009.9 | 807.6 | -135.04 | -134.43 | 0.61 | 0.09 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1009.9 | 1499.4 | -74.03 | -75.89 | 1.86 | 0.49 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1009.9 | 2112.6 | -30.44 | -31.93 | 1.49 | 0.74 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 42.7 | -284.50 | -290.59 | 6.09 | 0.42 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 148.5 | -289.92 | -298.98 | 9.06 | 0.61 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 340.9 | -276.84 | -284.39 | 7.55 | 0.53 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 807.6 | -237.49 | -243.67 | 6.18 | 0.51 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 1499.4 | -184.52 | -192.10 | 7.58 | 0.79 |
| sg13g2_dfrbp_1 | cold | hold_rising-D-fall | 1779.6 | 2112.6 | -143.64 | -151.14 | 7.50 | 0.99 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 42.7 | 124.04 | 120.93 | 3.12 | 0.52 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 148.5 | 93.74 | 93.33 | 0.40 | 0.09 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 340.9 | 67.94 | 67.49 | 0.44 | 0.13 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 807.6 | 28.15 | 26.29 | 1.86 | 0.93 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 42.7 | 1779.6 | -28.25 | -30.06 | 1.81 | 0.90 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 148.5 | 42.7 | 174.04 | 171.92 | 2.11 | 0.25 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 148.5 | 148.5 | 142.68 | 142.67 | 0.01 | 0.00 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 148.5 | 340.9 | 115.34 | 114.94 | 0.41 | 0.07 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 148.5 | 807.6 | 74.16 | 72.70 | 1.46 | 0.40 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 148.5 | 1779.6 | 16.78 | 15.70 | 1.09 | 0.54 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 340.9 | 42.7 | 242.70 | 243.09 | 0.39 | 0.03 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 340.9 | 148.5 | 209.39 | 211.19 | 1.81 | 0.17 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 340.9 | 340.9 | 178.83 | 179.90 | 1.08 | 0.12 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 340.9 | 807.6 | 134.51 | 134.22 | 0.29 | 0.04 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 340.9 | 1779.6 | 75.15 | 75.59 | 0.43 | 0.12 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 807.6 | 42.7 | 359.57 | 365.10 | 5.53 | 0.30 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 807.6 | 148.5 | 322.60 | 329.17 | 6.56 | 0.40 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 807.6 | 340.9 | 286.70 | 291.86 | 5.16 | 0.35 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 807.6 | 807.6 | 236.02 | 238.67 | 2.66 | 0.22 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 807.6 | 1779.6 | 171.29 | 174.89 | 3.60 | 0.41 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 42.7 | 527.17 | 532.53 | 5.36 | 0.20 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 148.5 | 485.24 | 491.72 | 6.47 | 0.26 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 340.9 | 442.62 | 446.97 | 4.35 | 0.19 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 807.6 | 382.65 | 383.92 | 1.27 | 0.07 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-rise | 1779.6 | 1779.6 | 308.81 | 310.83 | 2.02 | 0.13 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 42.7 | 132.85 | 130.29 | 2.56 | 0.39 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 225.0 | 95.24 | 91.14 | 4.10 | 0.90 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 37.57 | 36.32 | 1.26 | 0.63 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | -18.71 | -19.97 | 1.27 | 0.63 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 42.7 | 180.96 | 178.39 | 2.56 | 0.29 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 225.0 | 142.43 | 137.66 | 4.78 | 0.69 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 807.6 | 83.42 | 81.78 | 1.63 | 0.40 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 1779.6 | 26.80 | 25.37 | 1.43 | 0.72 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 42.7 | 247.78 | 247.59 | 0.19 | 0.02 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 225.0 | 207.32 | 203.51 | 3.81 | 0.37 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 807.6 | 144.90 | 144.82 | 0.08 | 0.01 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 1779.6 | 87.38 | 87.83 | 0.45 | 0.10 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 42.7 | 366.09 | 370.72 | 4.62 | 0.25 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 225.0 | 321.89 | 321.16 | 0.72 | 0.05 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 807.6 | 251.91 | 254.85 | 2.93 | 0.23 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | 190.95 | 194.74 | 3.79 | 0.39 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 42.7 | 545.92 | 550.37 | 4.44 | 0.16 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 225.0 | 496.46 | 494.15 | 2.31 | 0.09 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 415.12 | 416.23 | 1.10 | 0.05 |
| sg13g2_dfrbp_1 | cold | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 346.92 | 348.47 | 1.54 | 0.09 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 42.7 | -107.60 | -105.80 | 1.80 | 0.34 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 225.0 | -77.20 | -74.52 | 2.68 | 0.72 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 807.6 | -25.81 | -24.96 | 0.85 | 0.43 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 1499.4 | 14.47 | 13.34 | 1.13 | 0.56 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 42.7 | 2112.6 | 41.10 | 40.10 | 1.00 | 0.50 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 148.5 | 42.7 | -154.69 | -152.73 | 1.95 | 0.26 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 148.5 | 225.0 | -123.43 | -120.05 | 3.38 | 0.56 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 148.5 | 807.6 | -71.32 | -70.19 | 1.13 | 0.32 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 148.5 | 1499.4 | -31.01 | -31.88 | 0.87 | 0.44 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 148.5 | 2112.6 | -4.14 | -3.28 | 0.86 | 0.43 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 340.9 | 42.7 | -218.41 | -218.51 | 0.10 | 0.01 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 340.9 | 225.0 | -185.44 | -183.25 | 2.18 | 0.24 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 340.9 | 807.6 | -131.43 | -132.06 | 0.62 | 0.09 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 340.9 | 1499.4 | -90.97 | -93.60 | 2.62 | 0.56 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 340.9 | 2112.6 | -64.09 | -66.57 | 2.48 | 0.75 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 807.6 | 42.7 | -328.01 | -332.94 | 4.93 | 0.30 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 807.6 | 225.0 | -292.40 | -293.67 | 1.27 | 0.09 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 807.6 | 807.6 | -234.38 | -238.29 | 3.91 | 0.33 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 807.6 | 1499.4 | -192.66 | -198.89 | 6.23 | 0.63 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 807.6 | 2112.6 | -165.52 | -172.04 | 6.52 | 0.76 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 42.7 | -489.01 | -493.29 | 4.28 | 0.17 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 225.0 | -451.08 | -451.01 | 0.07 | 0.00 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 807.6 | -388.58 | -391.02 | 2.44 | 0.12 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 1499.4 | -344.28 | -344.72 | 0.45 | 0.03 |
| sg13g2_dfrbp_1 | cold | removal_rising-RESET_B-rise | 1779.6 | 2112.6 | -316.23 | -318.24 | 2.02 | 0.13 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 28.2 | - | 129.25 | 128.53 | 0.72 | 0.11 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 64.7 | - | 134.36 | 130.80 | 3.56 | 0.54 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 148.5 | - | 167.07 | 169.11 | 2.04 | 0.24 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 340.9 | - | 233.25 | 238.85 | 5.60 | 0.47 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 807.6 | - | 325.20 | 334.65 | 9.46 | 0.57 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-CLK-fall (left out) | 1779.6 | - | 431.83 | 440.08 | 8.25 | 0.37 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 28.2 | - | 98.21 | 97.25 | 0.95 | 0.20 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 64.7 | - | 121.40 | 120.82 | 0.59 | 0.10 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 148.5 | - | 179.00 | 181.96 | 2.95 | 0.32 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 340.9 | - | 277.76 | 284.60 | 6.83 | 0.48 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 807.6 | - | 428.80 | 442.35 | 13.55 | 0.61 |
| sg13g2_dfrbp_1 | cold | min_pulse_width-RESET_B-fall (left out) | 1779.6 | - | 626.78 | 637.47 | 10.69 | 0.34 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 28.2 | 42.7 | 109.82 | 107.33 | 2.49 | 0.46 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 28.2 | 148.5 | 63.57 | 61.45 | 2.12 | 0.69 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 28.2 | 340.9 | 13.15 | 9.61 | 3.54 | 1.77 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 28.2 | 645.8 | -44.10 | -45.43 | 1.34 | 0.59 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 28.2 | 1009.9 | -92.23 | -94.03 | 1.81 | 0.38 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 28.2 | 1779.6 | -163.72 | -168.90 | 5.18 | 0.61 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 64.7 | 42.7 | 129.50 | 127.33 | 2.17 | 0.34 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 64.7 | 148.5 | 83.42 | 81.78 | 1.64 | 0.40 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 64.7 | 340.9 | 32.87 | 29.60 | 3.27 | 1.64 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 64.7 | 645.8 | -24.71 | -25.71 | 1.00 | 0.50 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 64.7 | 1009.9 | -73.02 | -74.45 | 1.43 | 0.38 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 64.7 | 1779.6 | -144.85 | -149.70 | 4.85 | 0.65 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 148.5 | 42.7 | 169.59 | 168.45 | 1.14 | 0.14 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 148.5 | 148.5 | 123.97 | 123.66 | 0.32 | 0.05 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 148.5 | 340.9 | 73.15 | 71.06 | 2.10 | 0.59 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 148.5 | 645.8 | 14.82 | 14.68 | 0.13 | 0.07 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 148.5 | 1009.9 | -33.93 | -34.48 | 0.55 | 0.27 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 148.5 | 1779.6 | -106.41 | -110.45 | 4.04 | 0.73 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 340.9 | 42.7 | 242.77 | 244.04 | 1.28 | 0.10 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 340.9 | 148.5 | 197.97 | 200.17 | 2.20 | 0.22 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 340.9 | 340.9 | 147.16 | 147.65 | 0.49 | 0.07 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 340.9 | 645.8 | 88.15 | 90.40 | 2.26 | 0.50 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 340.9 | 1009.9 | 38.69 | 40.41 | 1.73 | 0.86 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 340.9 | 1779.6 | -34.78 | -36.63 | 1.85 | 0.92 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 42.7 | 367.81 | 374.05 | 6.24 | 0.33 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 148.5 | 323.84 | 331.74 | 7.90 | 0.48 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 340.9 | 273.96 | 280.49 | 6.53 | 0.47 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 645.8 | 215.53 | 223.55 | 8.02 | 0.72 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 1009.9 | 165.90 | 173.40 | 7.49 | 0.86 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 807.6 | 1779.6 | 91.79 | 95.46 | 3.67 | 0.77 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 42.7 | 548.59 | 553.88 | 5.29 | 0.19 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 148.5 | 503.64 | 510.52 | 6.88 | 0.27 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 340.9 | 454.79 | 460.77 | 5.97 | 0.26 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 645.8 | 398.58 | 407.07 | 8.48 | 0.42 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 1009.9 | 350.31 | 358.17 | 7.86 | 0.44 |
| sg13g2_dfrbp_1 | cold | setup_rising-D-fall (left out) | 1779.6 | 1779.6 | 277.07 | 281.51 | 4.45 | 0.32 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 42.7 | - | 84.72 | 86.72 | 2.00 | 0.46 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 148.5 | - | 139.36 | 141.46 | 2.10 | 0.30 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 340.9 | - | 207.76 | 210.82 | 3.07 | 0.29 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 807.6 | - | 312.50 | 316.27 | 3.77 | 0.24 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-rise | 1779.6 | - | 451.35 | 452.95 | 1.60 | 0.07 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 42.7 | -60.58 | -58.17 | 2.41 | 0.83 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 225.0 | -45.84 | -44.08 | 1.76 | 0.80 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 807.6 | -27.27 | -27.29 | 0.02 | 0.01 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 1499.2 | -15.59 | -16.40 | 0.81 | 0.41 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 42.7 | 2112.4 | -10.36 | -9.19 | 1.18 | 0.59 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 148.5 | 42.7 | -101.74 | -100.36 | 1.38 | 0.28 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 148.5 | 225.0 | -83.23 | -80.59 | 2.64 | 0.65 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 148.5 | 807.6 | -62.02 | -62.11 | 0.09 | 0.03 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 148.5 | 1499.2 | -50.52 | -51.83 | 1.31 | 0.50 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 148.5 | 2112.4 | -45.03 | -28.63 | 16.40 | 8.20 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 340.9 | 42.7 | -155.40 | -156.01 | 0.61 | 0.08 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 340.9 | 225.0 | -132.03 | -129.54 | 2.48 | 0.38 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 340.9 | 807.6 | -104.08 | -103.96 | 0.12 | 0.02 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 340.9 | 1499.2 | -91.14 | -93.40 | 2.26 | 0.48 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 340.9 | 2112.4 | -85.77 | -85.23 | 0.54 | 0.13 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 807.6 | 42.7 | -242.09 | -246.37 | 4.28 | 0.35 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 807.6 | 225.0 | -213.51 | -213.51 | 0.01 | 0.00 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 807.6 | 807.6 | -175.90 | -177.28 | 1.38 | 0.16 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 807.6 | 1499.2 | -157.58 | -160.72 | 3.14 | 0.39 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 807.6 | 2112.4 | -150.36 | -152.43 | 2.08 | 0.27 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 42.7 | -362.97 | -365.45 | 2.48 | 0.14 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 225.0 | -330.46 | -328.61 | 1.85 | 0.11 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 807.6 | -284.82 | -283.40 | 1.42 | 0.10 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 1499.2 | -260.32 | -262.71 | 2.39 | 0.18 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-rise | 1779.6 | 2112.4 | -249.45 | -252.00 | 2.55 | 0.20 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 28.2 | -37.25 | -36.40 | 0.84 | 0.42 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 64.7 | -20.52 | -20.62 | 0.10 | 0.05 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 148.5 | 6.16 | 6.77 | 0.61 | 0.31 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 340.9 | 47.13 | 49.49 | 2.36 | 0.95 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 645.8 | 91.38 | 91.67 | 0.29 | 0.06 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 1009.9 | 125.61 | 125.88 | 0.26 | 0.04 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 42.7 | 1779.6 | 173.56 | 176.27 | 2.71 | 0.31 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 148.5 | 28.2 | -74.67 | -75.58 | 0.91 | 0.24 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 148.5 | 64.7 | -58.69 | -59.29 | 0.60 | 0.20 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 148.5 | 148.5 | -31.46 | -31.11 | 0.34 | 0.17 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 148.5 | 340.9 | 10.68 | 12.56 | 1.88 | 0.94 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 148.5 | 645.8 | 57.35 | 57.50 | 0.15 | 0.05 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 148.5 | 1009.9 | 93.97 | 94.67 | 0.69 | 0.15 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 148.5 | 1779.6 | 144.44 | 148.24 | 3.81 | 0.51 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 340.9 | 28.2 | -118.96 | -121.38 | 2.43 | 0.40 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 340.9 | 64.7 | -105.38 | -109.71 | 4.33 | 0.79 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 340.9 | 148.5 | -79.08 | -80.62 | 1.54 | 0.38 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 340.9 | 340.9 | -35.44 | -35.07 | 0.37 | 0.19 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 340.9 | 645.8 | 13.49 | 12.04 | 1.45 | 0.72 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 340.9 | 1009.9 | 52.55 | 51.76 | 0.79 | 0.30 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 340.9 | 1779.6 | 106.97 | 109.98 | 3.01 | 0.55 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 28.2 | -180.45 | -186.42 | 5.98 | 0.64 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 64.7 | -170.08 | -176.78 | 6.69 | 0.76 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 148.5 | -148.62 | -156.88 | 8.25 | 1.05 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 340.9 | -106.72 | -110.62 | 3.90 | 0.71 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 645.8 | -55.83 | -60.56 | 4.73 | 1.56 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 1009.9 | -14.31 | -18.39 | 4.08 | 2.04 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 807.6 | 1779.6 | 44.45 | 44.32 | 0.13 | 0.06 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 28.2 | -250.97 | -255.18 | 4.21 | 0.33 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 64.7 | -243.92 | -248.78 | 4.86 | 0.39 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 148.5 | -228.48 | -233.57 | 5.09 | 0.44 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 340.9 | -193.95 | -199.80 | 5.85 | 0.59 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 645.8 | -145.42 | -149.79 | 4.38 | 0.58 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 1009.9 | -102.27 | -106.11 | 3.84 | 0.72 |
| sg13g2_lgcp_1 | cold | hold_rising-GATE-fall | 1779.6 | 1779.6 | -40.26 | -40.14 | 0.13 | 0.06 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 28.2 | 99.54 | 98.32 | 1.22 | 0.25 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 64.7 | 84.45 | 83.22 | 1.23 | 0.30 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 148.5 | 70.42 | 69.50 | 0.92 | 0.27 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 340.9 | 60.66 | 60.13 | 0.54 | 0.18 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 807.6 | 57.93 | 58.01 | 0.09 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 42.7 | 1779.6 | 62.43 | 63.99 | 1.56 | 0.49 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 148.5 | 28.2 | 142.85 | 142.34 | 0.52 | 0.07 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 148.5 | 64.7 | 127.55 | 127.37 | 0.18 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 148.5 | 148.5 | 111.61 | 110.94 | 0.67 | 0.12 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 148.5 | 340.9 | 98.84 | 97.61 | 1.23 | 0.25 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 148.5 | 807.6 | 94.53 | 94.37 | 0.17 | 0.04 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 148.5 | 1779.6 | 98.66 | 100.47 | 1.81 | 0.36 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 340.9 | 28.2 | 200.65 | 201.98 | 1.33 | 0.13 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 340.9 | 64.7 | 184.95 | 186.75 | 1.80 | 0.19 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 340.9 | 148.5 | 166.87 | 167.77 | 0.90 | 0.11 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 340.9 | 340.9 | 150.29 | 150.03 | 0.25 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 340.9 | 807.6 | 142.49 | 142.74 | 0.24 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 340.9 | 1779.6 | 144.65 | 147.42 | 2.78 | 0.38 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 28.2 | 295.54 | 300.94 | 5.40 | 0.36 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 64.7 | 279.10 | 284.73 | 5.63 | 0.40 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 148.5 | 258.27 | 262.57 | 4.29 | 0.33 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 340.9 | 237.38 | 240.20 | 2.82 | 0.24 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 807.6 | 225.11 | 228.16 | 3.05 | 0.27 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 807.6 | 1779.6 | 223.45 | 228.73 | 5.27 | 0.46 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 28.2 | 428.81 | 432.43 | 3.63 | 0.17 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 64.7 | 411.47 | 415.19 | 3.72 | 0.18 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 148.5 | 387.57 | 389.51 | 1.94 | 0.10 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 340.9 | 362.29 | 362.65 | 0.36 | 0.02 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 807.6 | 345.93 | 346.52 | 0.59 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-rise | 1779.6 | 1779.6 | 340.86 | 345.47 | 4.61 | 0.27 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 28.2 | - | 98.21 | 97.06 | 1.15 | 0.24 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 64.7 | - | 112.60 | 111.73 | 0.88 | 0.16 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 148.5 | - | 154.67 | 157.18 | 2.52 | 0.32 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 340.9 | - | 226.45 | 232.12 | 5.67 | 0.49 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 807.6 | - | 333.87 | 342.04 | 8.16 | 0.48 |
| sg13g2_lgcp_1 | cold | min_pulse_width-CLK-fall (left out) | 1779.6 | - | 467.13 | 474.73 | 7.60 | 0.32 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 28.2 | 46.41 | 45.12 | 1.29 | 0.57 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 64.7 | 32.35 | 31.89 | 0.46 | 0.23 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 148.5 | 8.81 | 7.77 | 1.04 | 0.52 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 340.9 | -30.19 | -33.34 | 3.15 | 1.57 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 577.5 | -67.15 | -67.40 | 0.25 | 0.07 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 722.2 | -83.17 | -83.41 | 0.24 | 0.06 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 1009.9 | -107.79 | -109.11 | 1.32 | 0.24 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 1499.2 | -141.69 | -142.52 | 0.83 | 0.12 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 1938.7 | -166.38 | -166.53 | 0.15 | 0.02 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 28.2 | 2301.2 | -183.75 | -183.86 | 0.11 | 0.01 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 28.2 | 61.20 | 60.30 | 0.90 | 0.30 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 64.7 | 47.16 | 47.12 | 0.04 | 0.02 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 148.5 | 23.66 | 23.01 | 0.65 | 0.32 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 340.9 | -15.12 | -17.69 | 2.57 | 1.28 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 577.5 | -52.09 | -51.93 | 0.16 | 0.06 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 722.2 | -68.28 | -68.19 | 0.09 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 1009.9 | -93.30 | -94.27 | 0.97 | 0.20 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 1499.2 | -127.93 | -128.50 | 0.56 | 0.09 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 1938.7 | -153.22 | -153.12 | 0.10 | 0.01 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 64.7 | 2301.2 | -170.96 | -170.79 | 0.17 | 0.02 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 28.2 | 88.98 | 88.94 | 0.05 | 0.01 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 64.7 | 74.92 | 75.81 | 0.89 | 0.23 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 148.5 | 51.59 | 51.89 | 0.30 | 0.12 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 340.9 | 13.10 | 11.52 | 1.58 | 0.79 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 577.5 | -23.85 | -22.79 | 1.06 | 0.53 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 722.2 | -40.25 | -39.22 | 1.03 | 0.51 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 1009.9 | -65.78 | -65.87 | 0.08 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 1499.2 | -101.43 | -101.14 | 0.29 | 0.06 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 1938.7 | -127.79 | -127.03 | 0.76 | 0.12 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 148.5 | 2301.2 | -146.43 | -145.76 | 0.67 | 0.09 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 28.2 | 135.43 | 137.27 | 1.84 | 0.27 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 64.7 | 121.22 | 123.95 | 2.73 | 0.44 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 148.5 | 98.18 | 100.46 | 2.28 | 0.45 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 340.9 | 60.25 | 60.76 | 0.51 | 0.17 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 577.5 | 23.52 | 26.70 | 3.18 | 1.59 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 722.2 | 7.01 | 9.97 | 2.96 | 1.48 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 1009.9 | -19.00 | -17.31 | 1.69 | 0.85 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 1499.2 | -55.70 | -53.41 | 2.29 | 0.86 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 1938.7 | -83.13 | -80.37 | 2.76 | 0.69 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 340.9 | 2301.2 | -102.89 | -100.11 | 2.78 | 0.56 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 28.2 | 189.18 | 189.32 | 0.13 | 0.01 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 64.7 | 174.78 | 175.71 | 0.93 | 0.11 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 148.5 | 152.02 | 152.44 | 0.42 | 0.06 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 340.9 | 114.85 | 114.00 | 0.86 | 0.15 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 577.5 | 78.66 | 79.96 | 1.30 | 0.32 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 722.2 | 62.22 | 63.53 | 1.31 | 0.41 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 1009.9 | 35.96 | 36.28 | 0.33 | 0.16 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 1499.2 | -1.57 | -0.90 | 0.67 | 0.33 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 1938.7 | -29.87 | -28.61 | 1.26 | 0.63 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 645.8 | 2301.2 | -50.37 | -49.10 | 1.27 | 0.52 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 28.2 | 231.81 | 232.18 | 0.38 | 0.03 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 64.7 | 217.31 | 218.57 | 1.26 | 0.12 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 148.5 | 194.71 | 195.61 | 0.90 | 0.09 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 340.9 | 158.10 | 157.59 | 0.52 | 0.07 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 577.5 | 122.44 | 124.26 | 1.82 | 0.29 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 722.2 | 106.04 | 107.70 | 1.66 | 0.31 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 1009.9 | 79.84 | 80.59 | 0.75 | 0.19 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 1499.2 | 42.24 | 43.55 | 1.30 | 0.60 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 1938.7 | 13.41 | 15.09 | 1.68 | 0.84 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1009.9 | 2301.2 | -7.64 | -5.99 | 1.65 | 0.83 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 28.2 | 291.09 | 301.92 | 10.83 | 0.72 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 64.7 | 275.52 | 279.49 | 3.97 | 0.28 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 148.5 | 252.46 | 256.52 | 4.07 | 0.32 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 340.9 | 216.35 | 219.41 | 3.06 | 0.28 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 577.5 | 181.14 | 186.37 | 5.23 | 0.56 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 722.2 | 164.80 | 170.17 | 5.38 | 0.63 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 1009.9 | 138.57 | 142.77 | 4.21 | 0.59 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 1499.2 | 100.80 | 105.74 | 4.95 | 0.94 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 1938.7 | 71.76 | 77.50 | 5.73 | 1.48 |
| sg13g2_lgcp_1 | cold | setup_rising-GATE-fall (left out) | 1779.6 | 2301.2 | 50.33 | 56.01 | 5.68 | 2.03 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 42.7 | 42.7 | -94.83 | -93.63 | 1.20 | 0.26 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 42.7 | 225.0 | -79.18 | -79.64 | 0.46 | 0.12 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 42.7 | 807.6 | -56.80 | -57.00 | 0.20 | 0.07 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 42.7 | 1779.6 | -36.20 | -36.20 | 0.00 | 0.00 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 148.5 | 42.7 | -133.69 | -133.03 | 0.67 | 0.10 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 148.5 | 225.0 | -117.86 | -118.17 | 0.31 | 0.05 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 148.5 | 807.6 | -95.78 | -96.43 | 0.65 | 0.13 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 148.5 | 1779.6 | -75.08 | -75.37 | 0.29 | 0.08 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 340.9 | 42.7 | -179.08 | -180.07 | 0.99 | 0.11 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 340.9 | 225.0 | -162.57 | -163.56 | 0.99 | 0.12 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 340.9 | 807.6 | -140.45 | -142.79 | 2.34 | 0.33 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 340.9 | 1779.6 | -120.27 | -122.26 | 1.99 | 0.32 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 807.6 | 42.7 | -250.48 | -253.26 | 2.78 | 0.22 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 807.6 | 225.0 | -232.35 | -234.28 | 1.93 | 0.17 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 807.6 | 807.6 | -209.07 | -213.20 | 4.13 | 0.39 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 807.6 | 1779.6 | -189.86 | -194.15 | 4.29 | 0.44 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 1779.6 | 42.7 | -350.12 | -351.79 | 1.67 | 0.10 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 1779.6 | 225.0 | -329.41 | -328.42 | 0.99 | 0.06 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 1779.6 | 807.6 | -303.37 | -306.09 | 2.72 | 0.18 |
| sg13g2_dlhq_1 | cold | hold_falling-D-rise | 1779.6 | 1779.6 | -284.83 | -288.32 | 3.49 | 0.24 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 42.7 | -33.10 | -33.82 | 0.71 | 0.36 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 148.5 | 4.92 | 5.09 | 0.18 | 0.09 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 340.9 | 47.85 | 49.52 | 1.67 | 0.67 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 645.8 | 94.83 | 94.50 | 0.34 | 0.07 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 1009.9 | 132.27 | 132.00 | 0.27 | 0.04 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 1499.4 | 171.02 | 170.92 | 0.10 | 0.01 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 42.7 | 2112.6 | 208.35 | 207.66 | 0.69 | 0.07 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 148.5 | 42.7 | -70.12 | -70.77 | 0.65 | 0.18 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 148.5 | 148.5 | -31.80 | -31.62 | 0.18 | 0.09 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 148.5 | 340.9 | 11.37 | 13.04 | 1.67 | 0.84 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 148.5 | 645.8 | 58.65 | 58.22 | 0.44 | 0.15 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 148.5 | 1009.9 | 96.28 | 96.87 | 0.59 | 0.12 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 148.5 | 1499.4 | 135.11 | 134.52 | 0.59 | 0.09 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 148.5 | 2112.6 | 172.45 | 173.73 | 1.28 | 0.15 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 340.9 | 42.7 | -110.79 | -112.72 | 1.93 | 0.34 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 340.9 | 148.5 | -71.76 | -72.97 | 1.21 | 0.33 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 340.9 | 340.9 | -27.97 | -27.58 | 0.39 | 0.20 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 340.9 | 645.8 | 19.94 | 18.26 | 1.69 | 0.84 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 340.9 | 1009.9 | 57.95 | 56.56 | 1.40 | 0.49 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 340.9 | 1499.4 | 97.12 | 95.33 | 1.79 | 0.38 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 340.9 | 2112.6 | 134.67 | 134.37 | 0.30 | 0.04 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 645.8 | 42.7 | -155.80 | -155.69 | 0.10 | 0.01 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 645.8 | 148.5 | -115.78 | -115.09 | 0.69 | 0.12 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 645.8 | 340.9 | -71.01 | -68.57 | 2.44 | 0.71 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 645.8 | 645.8 | -22.03 | -21.84 | 0.19 | 0.10 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 645.8 | 1009.9 | 16.57 | 17.54 | 0.97 | 0.49 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 645.8 | 1499.4 | 56.17 | 56.38 | 0.20 | 0.07 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 645.8 | 2112.6 | 94.01 | 94.58 | 0.57 | 0.12 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1009.9 | 42.7 | -191.60 | -191.83 | 0.23 | 0.02 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1009.9 | 148.5 | -150.72 | -150.31 | 0.41 | 0.05 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1009.9 | 340.9 | -105.06 | -102.57 | 2.50 | 0.49 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1009.9 | 645.8 | -55.00 | -55.06 | 0.05 | 0.02 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1009.9 | 1009.9 | -15.73 | -15.10 | 0.63 | 0.31 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1009.9 | 1499.4 | 24.51 | 25.08 | 0.57 | 0.29 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1009.9 | 2112.6 | 62.86 | 62.63 | 0.23 | 0.07 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 42.7 | -240.76 | -243.91 | 3.14 | 0.26 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 148.5 | -198.51 | -201.00 | 2.49 | 0.25 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 340.9 | -151.47 | -151.60 | 0.13 | 0.02 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 645.8 | -99.89 | -99.31 | 0.57 | 0.12 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 1009.9 | -59.44 | -61.52 | 2.09 | 0.68 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 1499.4 | -18.19 | -21.25 | 3.07 | 1.53 |
| sg13g2_dlhq_1 | cold | hold_falling-D-fall | 1779.6 | 2112.6 | 21.05 | 18.92 | 2.13 | 1.07 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 42.7 | 42.7 | 101.32 | 99.61 | 1.71 | 0.34 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 42.7 | 225.0 | 98.11 | 95.80 | 2.31 | 0.48 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 42.7 | 807.6 | 132.18 | 130.66 | 1.52 | 0.23 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 42.7 | 1779.6 | 207.53 | 202.27 | 5.26 | 0.52 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 148.5 | 42.7 | 139.47 | 138.38 | 1.09 | 0.16 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 148.5 | 225.0 | 133.64 | 131.39 | 2.25 | 0.34 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 148.5 | 807.6 | 158.44 | 157.20 | 1.24 | 0.16 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 148.5 | 1779.6 | 219.36 | 215.10 | 4.26 | 0.40 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 340.9 | 42.7 | 184.20 | 184.88 | 0.68 | 0.07 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 340.9 | 225.0 | 175.57 | 174.36 | 1.21 | 0.14 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 340.9 | 807.6 | 191.06 | 190.80 | 0.26 | 0.03 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 340.9 | 1779.6 | 238.88 | 235.35 | 3.53 | 0.30 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 807.6 | 42.7 | 254.90 | 257.98 | 3.08 | 0.24 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 807.6 | 225.0 | 242.30 | 242.27 | 0.04 | 0.00 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 807.6 | 807.6 | 245.93 | 247.05 | 1.12 | 0.09 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 807.6 | 1779.6 | 278.28 | 276.24 | 2.04 | 0.15 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 1779.6 | 42.7 | 354.09 | 356.41 | 2.31 | 0.13 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 1779.6 | 225.0 | 337.08 | 334.97 | 2.11 | 0.13 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 1779.6 | 807.6 | 327.57 | 328.10 | 0.54 | 0.03 |
| sg13g2_dlhq_1 | cold | setup_falling-D-rise | 1779.6 | 1779.6 | 344.42 | 343.34 | 1.07 | 0.06 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 42.7 | 40.31 | 40.82 | 0.51 | 0.25 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 148.5 | 2.37 | 2.04 | 0.33 | 0.16 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 340.9 | -40.29 | -42.26 | 1.97 | 0.93 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 645.8 | -86.00 | -85.73 | 0.27 | 0.06 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 1009.9 | -121.34 | -121.37 | 0.03 | 0.00 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 42.7 | 1779.6 | -169.83 | -172.89 | 3.06 | 0.35 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 148.5 | 42.7 | 76.58 | 77.16 | 0.58 | 0.15 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 148.5 | 148.5 | 38.25 | 37.97 | 0.28 | 0.14 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 148.5 | 340.9 | -4.73 | -6.66 | 1.93 | 0.97 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 148.5 | 645.8 | -51.10 | -50.84 | 0.26 | 0.10 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 148.5 | 1009.9 | -87.11 | -87.27 | 0.16 | 0.04 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 148.5 | 1779.6 | -136.90 | -140.21 | 3.31 | 0.47 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 340.9 | 42.7 | 116.75 | 118.54 | 1.79 | 0.30 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 340.9 | 148.5 | 77.61 | 78.74 | 1.13 | 0.29 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 340.9 | 340.9 | 33.87 | 33.23 | 0.64 | 0.32 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 340.9 | 645.8 | -13.47 | -12.06 | 1.41 | 0.70 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 340.9 | 1009.9 | -50.30 | -49.12 | 1.18 | 0.48 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 340.9 | 1779.6 | -101.59 | -103.46 | 1.87 | 0.36 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 42.7 | 174.53 | 178.66 | 4.13 | 0.46 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 148.5 | 133.94 | 137.38 | 3.44 | 0.50 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 340.9 | 88.78 | 90.12 | 1.34 | 0.30 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 645.8 | 39.64 | 43.17 | 3.52 | 1.63 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 1009.9 | 1.44 | 4.71 | 3.27 | 1.64 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 807.6 | 1779.6 | -51.80 | -51.80 | 0.01 | 0.00 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 42.7 | 246.17 | 249.42 | 3.25 | 0.26 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 148.5 | 203.51 | 205.88 | 2.37 | 0.23 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 340.9 | 156.24 | 157.09 | 0.85 | 0.11 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 645.8 | 104.65 | 107.25 | 2.60 | 0.49 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 1009.9 | 64.49 | 66.82 | 2.33 | 0.70 |
| sg13g2_dlhq_1 | cold | setup_falling-D-fall | 1779.6 | 1779.6 | 8.63 | 7.76 | 0.87 | 0.43 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 42.7 | - | 90.67 | 88.32 | 2.35 | 0.53 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 148.5 | - | 140.19 | 142.13 | 1.94 | 0.27 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 340.9 | - | 211.33 | 216.54 | 5.21 | 0.48 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 807.6 | - | 318.58 | 328.30 | 9.72 | 0.59 |
| sg13g2_dlhq_1 | cold | min_pulse_width-GATE-rise | 1779.6 | - | 456.33 | 464.26 | 7.93 | 0.34 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 42.7 | 42.7 | -86.81 | -85.60 | 1.21 | 0.28 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 42.7 | 225.0 | -71.63 | -71.42 | 0.21 | 0.06 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 42.7 | 807.6 | -50.42 | -51.01 | 0.58 | 0.23 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 42.7 | 1779.6 | -35.52 | -35.63 | 0.11 | 0.05 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 148.5 | 42.7 | -123.29 | -122.25 | 1.04 | 0.17 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 148.5 | 225.0 | -108.22 | -107.93 | 0.29 | 0.05 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 148.5 | 807.6 | -87.43 | -87.64 | 0.21 | 0.05 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 148.5 | 1779.6 | -71.78 | -70.49 | 1.29 | 0.37 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 340.9 | 42.7 | -163.20 | -163.66 | 0.46 | 0.06 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 340.9 | 225.0 | -147.51 | -148.26 | 0.75 | 0.10 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 340.9 | 807.6 | -126.67 | -128.40 | 1.73 | 0.27 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 340.9 | 1779.6 | -111.12 | -112.13 | 1.00 | 0.18 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 807.6 | 42.7 | -220.38 | -222.77 | 2.39 | 0.21 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 807.6 | 225.0 | -203.11 | -205.32 | 2.21 | 0.22 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 807.6 | 807.6 | -181.26 | -185.18 | 3.92 | 0.42 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 807.6 | 1779.6 | -166.06 | -169.44 | 3.39 | 0.40 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 1779.6 | 42.7 | -291.17 | -293.51 | 2.34 | 0.16 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 1779.6 | 225.0 | -271.41 | -270.00 | 1.41 | 0.10 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 1779.6 | 807.6 | -247.03 | -249.66 | 2.62 | 0.21 |
| sg13g2_dllrq_1 | cold | hold_rising-D-fall | 1779.6 | 1779.6 | -231.81 | -234.97 | 3.17 | 0.27 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 42.7 | 42.7 | 94.03 | 91.91 | 2.12 | 0.46 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 42.7 | 225.0 | 88.69 | 86.21 | 2.48 | 0.58 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 42.7 | 807.6 | 113.80 | 112.00 | 1.81 | 0.32 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 42.7 | 1779.6 | 179.63 | 174.76 | 4.87 | 0.56 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 148.5 | 42.7 | 129.78 | 128.07 | 1.71 | 0.27 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 148.5 | 225.0 | 122.45 | 120.23 | 2.21 | 0.37 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 148.5 | 807.6 | 139.67 | 138.14 | 1.54 | 0.22 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 148.5 | 1779.6 | 192.71 | 188.81 | 3.90 | 0.41 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 340.9 | 42.7 | 169.07 | 169.07 | 0.00 | 0.00 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 340.9 | 225.0 | 159.54 | 158.56 | 0.98 | 0.12 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 340.9 | 807.6 | 169.49 | 169.00 | 0.48 | 0.06 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 340.9 | 1779.6 | 211.41 | 208.63 | 2.78 | 0.27 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 807.6 | 42.7 | 225.66 | 228.26 | 2.60 | 0.23 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 807.6 | 225.0 | 212.95 | 213.53 | 0.59 | 0.05 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 807.6 | 807.6 | 213.97 | 215.18 | 1.21 | 0.11 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 807.6 | 1779.6 | 243.54 | 242.03 | 1.51 | 0.12 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 1779.6 | 42.7 | 296.09 | 298.25 | 2.15 | 0.14 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 1779.6 | 225.0 | 279.47 | 278.68 | 0.79 | 0.06 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 1779.6 | 807.6 | 270.87 | 271.18 | 0.30 | 0.02 |
| sg13g2_dllrq_1 | cold | setup_rising-D-fall | 1779.6 | 1779.6 | 288.38 | 286.96 | 1.42 | 0.10 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 42.7 | - | 94.03 | 93.66 | 0.37 | 0.08 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 148.5 | - | 162.80 | 166.53 | 3.73 | 0.45 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 340.9 | - | 241.33 | 247.22 | 5.89 | 0.48 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 807.6 | - | 351.80 | 362.53 | 10.73 | 0.59 |
| sg13g2_dllrq_1 | cold | min_pulse_width-RESET_B-fall | 1779.6 | - | 486.09 | 494.36 | 8.27 | 0.33 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 28.2 | -5.88 | -7.17 | 1.29 | 0.64 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 64.7 | -24.08 | -25.20 | 1.12 | 0.56 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 148.5 | -53.48 | -55.19 | 1.71 | 0.62 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 340.9 | -98.17 | -101.10 | 2.93 | 0.58 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 645.8 | -148.56 | -149.23 | 0.67 | 0.09 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 1009.9 | -189.12 | -190.31 | 1.19 | 0.12 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 1499.4 | -230.69 | -231.70 | 1.01 | 0.09 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 42.7 | 2112.6 | -269.99 | -271.46 | 1.47 | 0.11 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 28.2 | 14.17 | 14.63 | 0.46 | 0.23 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 64.7 | -2.29 | -2.31 | 0.02 | 0.01 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 148.5 | -30.25 | -31.50 | 1.25 | 0.62 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 340.9 | -73.92 | -76.88 | 2.96 | 0.77 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 645.8 | -123.84 | -124.90 | 1.06 | 0.17 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 1009.9 | -164.55 | -165.93 | 1.39 | 0.17 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 1499.4 | -206.71 | -207.89 | 1.18 | 0.11 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 148.5 | 2112.6 | -246.81 | -248.47 | 1.66 | 0.13 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 28.2 | 42.22 | 43.69 | 1.48 | 0.68 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 64.7 | 26.01 | 27.03 | 1.02 | 0.51 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 148.5 | -1.73 | -2.06 | 0.32 | 0.16 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 340.9 | -45.31 | -47.25 | 1.93 | 0.82 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 645.8 | -95.16 | -95.03 | 0.13 | 0.03 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 1009.9 | -135.90 | -136.17 | 0.27 | 0.04 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 1499.4 | -178.30 | -178.61 | 0.31 | 0.03 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 340.9 | 2112.6 | -218.98 | -219.79 | 0.81 | 0.07 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 28.2 | 86.26 | 89.39 | 3.13 | 0.70 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 64.7 | 70.10 | 72.50 | 2.40 | 0.66 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 148.5 | 42.40 | 43.15 | 0.75 | 0.35 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 340.9 | -1.29 | -2.40 | 1.11 | 0.55 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 645.8 | -51.18 | -50.10 | 1.09 | 0.43 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 1009.9 | -91.77 | -90.94 | 0.83 | 0.18 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 1499.4 | -134.03 | -132.88 | 1.15 | 0.17 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 807.6 | 2112.6 | -174.89 | -173.98 | 0.91 | 0.10 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1499.4 | 28.2 | 135.08 | 135.26 | 0.17 | 0.03 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1499.4 | 64.7 | 119.03 | 118.82 | 0.21 | 0.04 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1499.4 | 148.5 | 91.34 | 89.79 | 1.54 | 0.34 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1499.4 | 340.9 | 47.50 | 44.17 | 3.34 | 1.51 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1499.4 | 645.8 | -2.60 | -3.98 | 1.39 | 0.69 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1499.4 | 1009.9 | -43.24 | -45.12 | 1.87 | 0.83 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1499.4 | 1499.4 | -85.43 | -86.71 | 1.28 | 0.30 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 1499.4 | 2112.6 | -126.03 | -127.36 | 1.33 | 0.21 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 2112.6 | 28.2 | 168.54 | 168.76 | 0.22 | 0.03 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 2112.6 | 64.7 | 152.50 | 152.30 | 0.20 | 0.03 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 2112.6 | 148.5 | 124.90 | 123.74 | 1.16 | 0.19 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 2112.6 | 340.9 | 81.15 | 78.05 | 3.10 | 0.79 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 2112.6 | 645.8 | 31.09 | 30.18 | 0.90 | 0.45 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 2112.6 | 1009.9 | -9.59 | -10.85 | 1.26 | 0.63 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 2112.6 | 1499.4 | -51.93 | -52.77 | 0.84 | 0.32 |
| sg13g2_dllrq_1 | cold | recovery_rising-RESET_B-rise | 2112.6 | 2112.6 | -92.57 | -93.59 | 1.02 | 0.22 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 42.7 | 42.07 | 41.79 | 0.28 | 0.13 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 148.5 | 81.00 | 80.81 | 0.19 | 0.05 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 340.9 | 125.90 | 127.16 | 1.26 | 0.20 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 577.5 | 169.00 | 166.87 | 2.13 | 0.26 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 722.2 | 188.48 | 186.35 | 2.13 | 0.23 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 1009.9 | 219.44 | 218.61 | 0.82 | 0.08 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 279.41 | 281.98 | 2.57 | 0.18 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 148.5 | 42.7 | 13.79 | 14.36 | 0.57 | 0.29 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 148.5 | 148.5 | 52.47 | 53.26 | 0.79 | 0.30 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 148.5 | 340.9 | 96.88 | 99.25 | 2.37 | 0.48 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 148.5 | 577.5 | 139.49 | 138.62 | 0.87 | 0.13 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 148.5 | 722.2 | 158.78 | 157.89 | 0.89 | 0.11 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 148.5 | 1009.9 | 189.50 | 189.80 | 0.30 | 0.03 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 148.5 | 1779.6 | 249.11 | 252.68 | 3.57 | 0.28 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 340.9 | 42.7 | -17.06 | -17.41 | 0.35 | 0.18 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 340.9 | 148.5 | 21.54 | 21.32 | 0.22 | 0.11 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 340.9 | 340.9 | 65.71 | 67.03 | 1.32 | 0.39 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 340.9 | 577.5 | 108.08 | 106.13 | 1.95 | 0.37 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 340.9 | 722.2 | 127.28 | 125.74 | 1.54 | 0.25 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 340.9 | 1009.9 | 157.81 | 157.16 | 0.65 | 0.08 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 340.9 | 1779.6 | 217.13 | 219.90 | 2.78 | 0.25 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 42.7 | -63.70 | -65.53 | 1.83 | 0.56 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 148.5 | -25.17 | -26.78 | 1.61 | 0.80 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 340.9 | 18.91 | 18.98 | 0.07 | 0.03 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 577.5 | 61.08 | 57.82 | 3.26 | 1.13 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 722.2 | 80.13 | 76.72 | 3.41 | 0.89 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 1009.9 | 110.41 | 109.14 | 1.28 | 0.23 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 807.6 | 1779.6 | 169.39 | 170.34 | 0.95 | 0.11 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1499.4 | 42.7 | -114.78 | -113.65 | 1.13 | 0.20 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1499.4 | 148.5 | -76.36 | -75.01 | 1.34 | 0.36 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1499.4 | 340.9 | -32.22 | -26.48 | 5.74 | 2.87 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1499.4 | 577.5 | 9.97 | 9.62 | 0.34 | 0.17 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1499.4 | 722.2 | 28.98 | 28.77 | 0.22 | 0.11 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1499.4 | 1009.9 | 59.15 | 60.40 | 1.24 | 0.41 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 1499.4 | 1779.6 | 117.77 | 121.89 | 4.12 | 0.68 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 2112.6 | 42.7 | -149.24 | -148.05 | 1.20 | 0.16 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 2112.6 | 148.5 | -110.89 | -109.77 | 1.12 | 0.20 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 2112.6 | 340.9 | -66.86 | -63.86 | 3.01 | 0.94 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 2112.6 | 577.5 | -24.73 | -25.07 | 0.35 | 0.17 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 2112.6 | 722.2 | -5.75 | -3.05 | 2.70 | 1.35 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 2112.6 | 1009.9 | 24.48 | 25.41 | 0.94 | 0.47 |
| sg13g2_dllrq_1 | cold | removal_rising-RESET_B-rise | 2112.6 | 1779.6 | 83.15 | 87.45 | 4.30 | 0.98 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 28.2 | 42.7 | -64.05 | -61.61 | 2.44 | 0.79 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 28.2 | 148.5 | -24.30 | -22.49 | 1.81 | 0.90 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 28.2 | 340.9 | 19.20 | 23.06 | 3.86 | 1.93 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 28.2 | 645.8 | 66.16 | 67.47 | 1.31 | 0.39 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 28.2 | 1009.9 | 101.25 | 102.47 | 1.22 | 0.24 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 28.2 | 1779.6 | 149.64 | 153.58 | 3.94 | 0.51 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 64.7 | 42.7 | -80.16 | -78.45 | 1.71 | 0.43 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 64.7 | 148.5 | -40.43 | -39.14 | 1.29 | 0.64 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 64.7 | 340.9 | 3.02 | 6.30 | 3.28 | 1.64 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 64.7 | 645.8 | 50.12 | 51.15 | 1.04 | 0.41 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 64.7 | 1009.9 | 85.34 | 86.20 | 0.86 | 0.20 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 64.7 | 1779.6 | 133.73 | 137.02 | 3.29 | 0.48 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 148.5 | 42.7 | -108.07 | -107.59 | 0.48 | 0.09 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 148.5 | 148.5 | -68.32 | -68.17 | 0.14 | 0.04 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 148.5 | 340.9 | -24.89 | -22.64 | 2.24 | 1.12 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 148.5 | 645.8 | 22.43 | 21.89 | 0.54 | 0.27 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 148.5 | 1009.9 | 58.01 | 57.86 | 0.15 | 0.05 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 148.5 | 1779.6 | 106.67 | 108.97 | 2.30 | 0.42 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 340.9 | 42.7 | -152.76 | -153.83 | 1.07 | 0.14 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 340.9 | 148.5 | -112.91 | -114.24 | 1.32 | 0.23 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 340.9 | 340.9 | -69.38 | -68.89 | 0.49 | 0.14 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 340.9 | 645.8 | -21.61 | -23.44 | 1.83 | 0.91 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 340.9 | 1009.9 | 14.61 | 12.97 | 1.64 | 0.82 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 340.9 | 1779.6 | 63.91 | 64.85 | 0.95 | 0.29 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 42.7 | -223.11 | -226.27 | 3.16 | 0.28 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 148.5 | -182.88 | -185.64 | 2.77 | 0.30 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 340.9 | -138.79 | -140.26 | 1.48 | 0.21 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 645.8 | -90.04 | -93.44 | 3.40 | 0.73 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 1009.9 | -52.73 | -54.90 | 2.17 | 0.79 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 807.6 | 1779.6 | -2.13 | -2.07 | 0.06 | 0.03 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 42.7 | -321.85 | -324.42 | 2.57 | 0.16 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 148.5 | -280.69 | -282.92 | 2.22 | 0.16 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 340.9 | -235.29 | -236.12 | 0.83 | 0.07 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 645.8 | -184.94 | -187.68 | 2.74 | 0.29 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 1009.9 | -146.05 | -148.62 | 2.57 | 0.35 |
| sg13g2_dllrq_1 | cold | hold_rising-D-rise (left out) | 1779.6 | 1779.6 | -93.38 | -92.86 | 0.52 | 0.11 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 28.2 | - | 98.85 | 98.55 | 0.30 | 0.06 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 64.7 | - | 105.78 | 103.61 | 2.16 | 0.42 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 148.5 | - | 143.98 | 145.84 | 1.87 | 0.26 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 340.9 | - | 213.41 | 218.93 | 5.52 | 0.50 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 807.6 | - | 316.65 | 325.60 | 8.95 | 0.55 |
| sg13g2_dllrq_1 | cold | min_pulse_width-GATE_N-fall (left out) | 1779.6 | - | 450.36 | 457.68 | 7.31 | 0.32 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 28.2 | 42.7 | 77.77 | 75.24 | 2.52 | 0.67 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 28.2 | 148.5 | 35.87 | 33.98 | 1.88 | 0.94 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 28.2 | 340.9 | -9.51 | -13.65 | 4.14 | 2.07 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 28.2 | 645.8 | -58.39 | -59.93 | 1.54 | 0.52 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 28.2 | 903.1 | -85.84 | -86.18 | 0.35 | 0.08 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 28.2 | 1129.4 | -104.04 | -104.42 | 0.38 | 0.07 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 28.2 | 1779.6 | -139.60 | -143.91 | 4.31 | 0.60 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 64.7 | 42.7 | 92.90 | 90.97 | 1.94 | 0.43 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 64.7 | 148.5 | 51.24 | 49.73 | 1.51 | 0.61 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 64.7 | 340.9 | 6.10 | 2.49 | 3.61 | 1.81 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 64.7 | 645.8 | -42.72 | -43.74 | 1.02 | 0.46 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 64.7 | 903.1 | -70.29 | -70.09 | 0.20 | 0.06 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 64.7 | 1129.4 | -88.61 | -88.52 | 0.09 | 0.02 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 64.7 | 1779.6 | -124.36 | -128.14 | 3.78 | 0.59 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 148.5 | 42.7 | 119.38 | 118.68 | 0.70 | 0.12 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 148.5 | 148.5 | 78.00 | 77.64 | 0.36 | 0.09 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 148.5 | 340.9 | 33.16 | 30.93 | 2.22 | 1.11 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 148.5 | 645.8 | -15.58 | -15.43 | 0.15 | 0.08 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 148.5 | 903.1 | -43.41 | -42.05 | 1.36 | 0.65 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 148.5 | 1129.4 | -61.99 | -60.69 | 1.30 | 0.43 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 148.5 | 1779.6 | -98.25 | -101.09 | 2.84 | 0.56 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 340.9 | 42.7 | 162.33 | 163.07 | 0.74 | 0.09 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 340.9 | 148.5 | 121.19 | 122.23 | 1.04 | 0.17 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 340.9 | 340.9 | 76.53 | 75.74 | 0.79 | 0.21 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 340.9 | 645.8 | 27.71 | 29.28 | 1.57 | 0.78 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 340.9 | 903.1 | -0.58 | 2.04 | 2.61 | 1.31 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 340.9 | 1129.4 | -19.58 | -16.99 | 2.59 | 1.29 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 340.9 | 1779.6 | -56.74 | -58.23 | 1.49 | 0.51 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 42.7 | 230.80 | 233.65 | 2.85 | 0.24 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 148.5 | 189.63 | 192.51 | 2.88 | 0.30 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 340.9 | 144.76 | 145.87 | 1.11 | 0.15 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 645.8 | 95.30 | 98.80 | 3.51 | 0.71 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 903.1 | 66.23 | 70.81 | 4.57 | 1.29 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 1129.4 | 46.49 | 50.86 | 4.37 | 1.72 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 807.6 | 1779.6 | 7.88 | 7.83 | 0.05 | 0.02 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 42.7 | 327.87 | 330.29 | 2.42 | 0.15 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 148.5 | 286.14 | 288.26 | 2.12 | 0.15 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 340.9 | 240.20 | 240.90 | 0.70 | 0.06 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 645.8 | 189.38 | 192.05 | 2.67 | 0.28 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 903.1 | 159.16 | 162.85 | 3.69 | 0.45 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 1129.4 | 138.48 | 142.05 | 3.57 | 0.50 |
| sg13g2_dllrq_1 | cold | setup_rising-D-rise (left out) | 1779.6 | 1779.6 | 97.83 | 96.79 | 1.03 | 0.21 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 42.7 | - | 119.48 | 119.85 | 0.37 | 0.06 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 148.5 | - | 150.99 | 150.99 | 0.00 | 0.00 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 340.9 | - | 204.18 | 207.69 | 3.51 | 0.34 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 807.6 | - | 292.25 | 299.60 | 7.35 | 0.49 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-rise | 1779.6 | - | 412.10 | 418.34 | 6.24 | 0.30 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 42.7 | - | 140.19 | 135.64 | 4.55 | 0.67 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 148.5 | - | 158.40 | 158.90 | 0.51 | 0.06 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 340.9 | - | 202.73 | 206.31 | 3.59 | 0.35 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 807.6 | - | 268.13 | 274.55 | 6.42 | 0.47 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-CLK-fall | 1779.6 | - | 346.56 | 352.57 | 6.01 | 0.34 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 42.7 | -54.71 | -54.81 | 0.10 | 0.04 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 148.5 | -44.78 | -45.84 | 1.06 | 0.46 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 340.9 | -34.79 | -35.50 | 0.71 | 0.36 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 807.6 | -18.01 | -18.06 | 0.05 | 0.02 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 42.7 | 1779.6 | 7.20 | 7.42 | 0.22 | 0.11 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 148.5 | 42.7 | -86.98 | -87.36 | 0.38 | 0.09 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 148.5 | 148.5 | -78.25 | -79.48 | 1.23 | 0.31 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 148.5 | 340.9 | -68.71 | -69.50 | 0.79 | 0.23 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 148.5 | 807.6 | -52.02 | -52.29 | 0.27 | 0.10 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 148.5 | 1779.6 | -26.79 | -26.98 | 0.19 | 0.10 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 340.9 | 42.7 | -120.25 | -122.04 | 1.80 | 0.29 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 340.9 | 148.5 | -114.96 | -117.98 | 3.02 | 0.51 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 340.9 | 340.9 | -107.19 | -109.55 | 2.36 | 0.43 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 340.9 | 807.6 | -91.25 | -93.00 | 1.75 | 0.38 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 340.9 | 1779.6 | -66.46 | -67.92 | 1.47 | 0.43 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 807.6 | 42.7 | -163.86 | -166.85 | 2.99 | 0.36 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 807.6 | 148.5 | -165.08 | -171.45 | 6.37 | 0.74 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 807.6 | 340.9 | -163.28 | -169.53 | 6.24 | 0.74 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 807.6 | 807.6 | -150.76 | -155.06 | 4.30 | 0.56 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 807.6 | 1779.6 | -127.58 | -131.46 | 3.87 | 0.59 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 42.7 | -212.45 | -214.16 | 1.71 | 0.16 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 148.5 | -221.43 | -225.50 | 4.08 | 0.36 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 340.9 | -230.32 | -238.14 | 7.82 | 0.66 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 807.6 | -227.85 | -233.88 | 6.02 | 0.52 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-rise | 1779.6 | 1779.6 | -210.15 | -214.01 | 3.86 | 0.36 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 42.7 | -25.99 | -24.92 | 1.07 | 0.54 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 148.5 | -0.79 | -0.48 | 0.31 | 0.16 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 340.9 | 26.40 | 27.49 | 1.09 | 0.55 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 645.8 | 57.09 | 57.14 | 0.05 | 0.02 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 1009.9 | 82.75 | 82.96 | 0.22 | 0.05 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 1375.9 | 104.54 | 103.94 | 0.60 | 0.11 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 1633.5 | 117.60 | 117.00 | 0.60 | 0.10 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 42.7 | 2112.6 | 138.65 | 138.69 | 0.04 | 0.01 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 148.5 | 42.7 | -64.48 | -64.17 | 0.32 | 0.10 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 148.5 | 148.5 | -39.92 | -40.31 | 0.39 | 0.19 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 148.5 | 340.9 | -13.14 | -12.53 | 0.61 | 0.30 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 148.5 | 645.8 | 17.60 | 17.12 | 0.48 | 0.24 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 148.5 | 1009.9 | 43.51 | 43.17 | 0.35 | 0.16 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 148.5 | 1375.9 | 65.45 | 64.40 | 1.05 | 0.33 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 148.5 | 1633.5 | 78.49 | 77.54 | 0.95 | 0.25 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 148.5 | 2112.6 | 99.62 | 99.23 | 0.39 | 0.08 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 340.9 | 42.7 | -106.93 | -108.91 | 1.98 | 0.36 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 340.9 | 148.5 | -85.64 | -88.11 | 2.47 | 0.56 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 340.9 | 340.9 | -60.77 | -62.37 | 1.60 | 0.51 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 340.9 | 645.8 | -31.32 | -33.71 | 2.39 | 1.19 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 340.9 | 1009.9 | -5.85 | -7.91 | 2.05 | 1.03 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 340.9 | 1375.9 | 15.93 | 13.20 | 2.73 | 1.37 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 340.9 | 1633.5 | 28.93 | 26.22 | 2.70 | 1.35 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 340.9 | 2112.6 | 50.01 | 47.90 | 2.11 | 0.88 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 645.8 | 42.7 | -153.20 | -153.87 | 0.67 | 0.09 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 645.8 | 148.5 | -137.72 | -138.66 | 0.94 | 0.13 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 645.8 | 340.9 | -116.67 | -116.89 | 0.22 | 0.04 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 645.8 | 645.8 | -90.20 | -91.06 | 0.85 | 0.19 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 645.8 | 1009.9 | -66.18 | -66.78 | 0.60 | 0.18 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 645.8 | 1375.9 | -45.19 | -46.41 | 1.22 | 0.53 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 645.8 | 1633.5 | -32.52 | -33.74 | 1.22 | 0.61 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 645.8 | 2112.6 | -11.85 | -12.42 | 0.57 | 0.29 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1009.9 | 42.7 | -189.18 | -190.68 | 1.50 | 0.16 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1009.9 | 148.5 | -180.15 | -181.68 | 1.53 | 0.17 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1009.9 | 340.9 | -163.74 | -164.81 | 1.08 | 0.13 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1009.9 | 645.8 | -141.10 | -142.62 | 1.52 | 0.21 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1009.9 | 1009.9 | -119.35 | -120.69 | 1.34 | 0.22 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1009.9 | 1375.9 | -99.91 | -101.60 | 1.69 | 0.33 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1009.9 | 1633.5 | -87.90 | -89.65 | 1.75 | 0.39 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1009.9 | 2112.6 | -68.02 | -69.23 | 1.21 | 0.35 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 42.7 | -239.30 | -244.16 | 4.86 | 0.40 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 148.5 | -240.62 | -246.00 | 5.37 | 0.44 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 340.9 | -232.63 | -238.21 | 5.58 | 0.47 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 645.8 | -217.46 | -223.13 | 5.67 | 0.51 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 1009.9 | -200.45 | -206.41 | 5.95 | 0.58 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 1375.9 | -184.36 | -190.33 | 5.97 | 0.63 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 1633.5 | -173.88 | -179.83 | 5.95 | 0.66 |
| sg13g2_dfrbp_1 | hot | hold_rising-D-fall | 1779.6 | 2112.6 | -155.96 | -161.61 | 5.65 | 0.70 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 42.7 | 42.7 | 131.18 | 128.59 | 2.60 | 0.40 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 42.7 | 225.0 | 101.84 | 97.48 | 4.36 | 0.89 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 42.7 | 807.6 | 62.41 | 61.35 | 1.06 | 0.34 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 42.7 | 1779.6 | 28.14 | 26.95 | 1.18 | 0.59 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 148.5 | 42.7 | 171.73 | 169.86 | 1.87 | 0.22 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 148.5 | 225.0 | 141.27 | 137.28 | 3.99 | 0.58 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 148.5 | 807.6 | 99.33 | 98.35 | 0.98 | 0.20 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 148.5 | 1779.6 | 63.80 | 62.80 | 1.00 | 0.32 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 340.9 | 42.7 | 223.65 | 223.92 | 0.26 | 0.02 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 340.9 | 225.0 | 191.28 | 188.38 | 2.90 | 0.31 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 340.9 | 807.6 | 144.77 | 144.89 | 0.12 | 0.02 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 340.9 | 1779.6 | 107.01 | 107.27 | 0.26 | 0.05 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 807.6 | 42.7 | 307.36 | 311.10 | 3.74 | 0.24 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 807.6 | 225.0 | 271.66 | 270.83 | 0.83 | 0.06 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 807.6 | 807.6 | 218.12 | 220.15 | 2.03 | 0.18 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 807.6 | 1779.6 | 176.07 | 178.06 | 1.99 | 0.22 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 1779.6 | 42.7 | 423.60 | 426.86 | 3.27 | 0.15 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 1779.6 | 225.0 | 383.25 | 381.45 | 1.80 | 0.09 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 1779.6 | 807.6 | 321.27 | 322.50 | 1.23 | 0.08 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-rise | 1779.6 | 1779.6 | 273.55 | 274.66 | 1.11 | 0.08 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 42.7 | - | 114.23 | 111.45 | 2.79 | 0.50 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 148.5 | - | 162.97 | 165.35 | 2.38 | 0.29 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 340.9 | - | 231.76 | 235.69 | 3.93 | 0.33 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 807.6 | - | 343.36 | 351.31 | 7.95 | 0.45 |
| sg13g2_dfrbp_1 | hot | min_pulse_width-RESET_B-fall | 1779.6 | - | 505.26 | 512.51 | 7.26 | 0.28 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 42.7 | 139.05 | 137.68 | 1.37 | 0.20 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 225.0 | 109.84 | 106.63 | 3.21 | 0.60 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 807.6 | 70.76 | 70.97 | 0.20 | 0.06 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | 36.76 | 36.82 | 0.06 | 0.03 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 42.7 | 175.79 | 173.74 | 2.05 | 0.24 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 225.0 | 145.89 | 141.71 | 4.18 | 0.59 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 807.6 | 105.43 | 104.50 | 0.93 | 0.18 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 1779.6 | 70.90 | 69.91 | 0.99 | 0.28 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 42.7 | 225.00 | 224.13 | 0.87 | 0.08 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 225.0 | 193.86 | 190.13 | 3.72 | 0.39 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 807.6 | 150.57 | 150.04 | 0.53 | 0.07 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 1779.6 | 114.85 | 114.32 | 0.53 | 0.09 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 42.7 | 315.90 | 317.55 | 1.66 | 0.10 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 225.0 | 282.67 | 280.49 | 2.18 | 0.16 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 807.6 | 234.87 | 235.77 | 0.90 | 0.08 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | 196.85 | 197.63 | 0.78 | 0.08 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 42.7 | 464.62 | 466.66 | 2.04 | 0.09 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 225.0 | 428.83 | 426.32 | 2.51 | 0.12 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | 376.06 | 377.01 | 0.95 | 0.05 |
| sg13g2_dfrbp_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | 335.25 | 336.18 | 0.93 | 0.06 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 42.7 | 42.7 | -112.11 | -109.51 | 2.60 | 0.47 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 42.7 | 225.0 | -90.05 | -88.57 | 1.48 | 0.33 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 42.7 | 807.6 | -58.97 | -59.43 | 0.47 | 0.16 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 42.7 | 1779.6 | -30.55 | -31.32 | 0.77 | 0.38 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 148.5 | 42.7 | -147.85 | -145.92 | 1.92 | 0.26 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 148.5 | 225.0 | -125.05 | -122.42 | 2.63 | 0.43 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 148.5 | 807.6 | -92.99 | -92.47 | 0.53 | 0.11 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 148.5 | 1779.6 | -64.46 | -63.23 | 1.23 | 0.39 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 340.9 | 42.7 | -194.18 | -193.41 | 0.77 | 0.08 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 340.9 | 225.0 | -170.20 | -168.10 | 2.10 | 0.25 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 340.9 | 807.6 | -136.47 | -136.39 | 0.08 | 0.01 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 340.9 | 1779.6 | -107.55 | -106.07 | 1.48 | 0.28 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 807.6 | 42.7 | -277.96 | -279.65 | 1.69 | 0.12 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 807.6 | 225.0 | -252.65 | -252.41 | 0.24 | 0.02 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 807.6 | 807.6 | -216.85 | -218.29 | 1.44 | 0.13 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 807.6 | 1779.6 | -187.39 | -189.23 | 1.84 | 0.19 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 42.7 | -412.52 | -414.44 | 1.92 | 0.09 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 225.0 | -386.83 | -386.15 | 0.68 | 0.04 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 807.6 | -350.28 | -351.07 | 0.80 | 0.05 |
| sg13g2_dfrbp_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | -321.22 | -323.06 | 1.84 | 0.11 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 28.2 | 42.7 | 110.00 | 106.84 | 3.16 | 0.59 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 28.2 | 148.5 | 76.37 | 74.81 | 1.56 | 0.42 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 28.2 | 340.9 | 43.09 | 40.60 | 2.49 | 1.23 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 28.2 | 645.8 | 5.45 | 4.36 | 1.09 | 0.55 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 28.2 | 1009.9 | -25.56 | -26.84 | 1.28 | 0.64 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 28.2 | 1499.4 | -58.11 | -58.94 | 0.82 | 0.28 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 28.2 | 2112.6 | -89.97 | -90.95 | 0.98 | 0.22 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 64.7 | 42.7 | 127.34 | 124.78 | 2.57 | 0.41 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 64.7 | 148.5 | 93.78 | 93.07 | 0.71 | 0.15 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 64.7 | 340.9 | 60.54 | 58.86 | 1.68 | 0.57 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 64.7 | 645.8 | 22.68 | 22.30 | 0.38 | 0.19 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 64.7 | 1009.9 | -8.60 | -9.21 | 0.61 | 0.31 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 64.7 | 1499.4 | -41.41 | -41.65 | 0.24 | 0.12 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 64.7 | 2112.6 | -73.49 | -73.87 | 0.38 | 0.10 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 148.5 | 42.7 | 161.14 | 159.41 | 1.72 | 0.22 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 148.5 | 148.5 | 127.82 | 127.77 | 0.05 | 0.01 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 148.5 | 340.9 | 94.59 | 93.54 | 1.05 | 0.22 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 148.5 | 645.8 | 56.42 | 56.62 | 0.20 | 0.07 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 148.5 | 1009.9 | 24.67 | 24.64 | 0.03 | 0.01 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 148.5 | 1499.4 | -8.60 | -8.35 | 0.26 | 0.13 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 148.5 | 2112.6 | -41.07 | -40.97 | 0.11 | 0.05 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 340.9 | 42.7 | 218.90 | 219.49 | 0.59 | 0.05 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 340.9 | 148.5 | 185.91 | 188.13 | 2.22 | 0.24 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 340.9 | 340.9 | 152.79 | 154.14 | 1.34 | 0.17 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 340.9 | 645.8 | 114.71 | 117.37 | 2.66 | 0.45 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 340.9 | 1009.9 | 82.64 | 84.87 | 2.23 | 0.53 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 340.9 | 1499.4 | 48.83 | 51.41 | 2.58 | 1.00 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 340.9 | 2112.6 | 15.82 | 18.10 | 2.28 | 1.14 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 42.7 | 313.80 | 317.53 | 3.73 | 0.23 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 148.5 | 280.65 | 286.06 | 5.40 | 0.38 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 340.9 | 248.02 | 253.27 | 5.25 | 0.41 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 645.8 | 210.88 | 217.06 | 6.17 | 0.57 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 1009.9 | 179.17 | 185.03 | 5.86 | 0.63 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 1499.4 | 145.45 | 151.60 | 6.15 | 0.81 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 807.6 | 2112.6 | 112.25 | 118.19 | 5.94 | 1.00 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 42.7 | 450.90 | 453.81 | 2.91 | 0.13 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 148.5 | 415.84 | 420.15 | 4.31 | 0.21 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 340.9 | 383.19 | 387.31 | 4.11 | 0.21 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 645.8 | 347.77 | 353.80 | 6.04 | 0.34 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 1009.9 | 317.49 | 323.19 | 5.70 | 0.35 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 1499.4 | 284.93 | 290.89 | 5.96 | 0.41 |
| sg13g2_dfrbp_1 | hot | setup_rising-D-fall (left out) | 1779.6 | 2112.6 | 252.54 | 258.34 | 5.80 | 0.45 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 42.7 | - | 82.80 | 85.54 | 2.74 | 0.64 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 148.5 | - | 123.45 | 125.17 | 1.72 | 0.27 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 340.9 | - | 169.44 | 172.00 | 2.56 | 0.30 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 807.6 | - | 242.29 | 245.24 | 2.95 | 0.24 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-rise | 1779.6 | - | 343.60 | 345.54 | 1.94 | 0.11 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 42.7 | - | 106.78 | 104.45 | 2.33 | 0.45 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 148.5 | - | 143.13 | 144.97 | 1.84 | 0.25 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 340.9 | - | 193.92 | 197.14 | 3.22 | 0.33 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 807.6 | - | 272.91 | 279.32 | 6.41 | 0.46 |
| sg13g2_lgcp_1 | hot | min_pulse_width-CLK-fall | 1779.6 | - | 380.87 | 386.71 | 5.84 | 0.30 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 42.7 | 42.7 | -63.04 | -61.35 | 1.69 | 0.55 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 42.7 | 225.0 | -55.53 | -55.55 | 0.02 | 0.01 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 42.7 | 807.6 | -59.57 | -60.91 | 1.34 | 0.44 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 42.7 | 1779.6 | -75.23 | -76.60 | 1.36 | 0.36 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 148.5 | 42.7 | -93.69 | -91.76 | 1.93 | 0.42 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 148.5 | 225.0 | -82.98 | -80.99 | 1.99 | 0.49 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 148.5 | 807.6 | -82.60 | -82.66 | 0.06 | 0.02 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 148.5 | 1779.6 | -97.09 | -97.60 | 0.52 | 0.11 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 340.9 | 42.7 | -129.81 | -128.82 | 0.99 | 0.15 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 340.9 | 225.0 | -115.56 | -113.42 | 2.14 | 0.38 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 340.9 | 807.6 | -109.58 | -109.01 | 0.57 | 0.10 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 340.9 | 1779.6 | -121.36 | -121.10 | 0.26 | 0.04 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 807.6 | 42.7 | -188.52 | -188.66 | 0.13 | 0.01 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 807.6 | 225.0 | -171.26 | -170.41 | 0.85 | 0.10 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 807.6 | 807.6 | -160.63 | -161.52 | 0.88 | 0.11 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 807.6 | 1779.6 | -169.29 | -169.45 | 0.16 | 0.02 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 1779.6 | 42.7 | -274.39 | -274.31 | 0.07 | 0.01 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 1779.6 | 225.0 | -255.82 | -254.48 | 1.34 | 0.11 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 1779.6 | 807.6 | -244.32 | -245.76 | 1.45 | 0.12 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-rise | 1779.6 | 1779.6 | -253.55 | -255.95 | 2.40 | 0.19 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 28.2 | -39.60 | -40.61 | 1.01 | 0.50 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 64.7 | -25.30 | -26.10 | 0.80 | 0.40 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 148.5 | -6.12 | -6.35 | 0.23 | 0.12 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 340.9 | 20.87 | 21.66 | 0.78 | 0.39 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 645.8 | 47.67 | 46.86 | 0.81 | 0.35 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 1009.9 | 65.72 | 65.14 | 0.58 | 0.18 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 1375.9 | 79.23 | 77.59 | 1.64 | 0.42 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 1633.5 | 86.50 | 84.90 | 1.60 | 0.38 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 1939.4 | 93.24 | 91.77 | 1.47 | 0.32 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 42.7 | 2301.8 | 99.28 | 97.63 | 1.65 | 0.34 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 28.2 | -67.05 | -68.71 | 1.67 | 0.48 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 64.7 | -53.40 | -53.88 | 0.49 | 0.18 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 148.5 | -33.76 | -33.66 | 0.10 | 0.05 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 340.9 | -5.68 | -4.33 | 1.34 | 0.67 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 645.8 | 23.17 | 23.14 | 0.03 | 0.01 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 1009.9 | 43.36 | 43.71 | 0.34 | 0.16 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 1375.9 | 58.83 | 58.20 | 0.63 | 0.22 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 1633.5 | 67.26 | 66.80 | 0.46 | 0.14 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 1939.4 | 75.06 | 75.07 | 0.01 | 0.00 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 148.5 | 2301.8 | 82.05 | 81.61 | 0.43 | 0.11 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 28.2 | -93.68 | -95.81 | 2.13 | 0.44 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 64.7 | -82.59 | -85.52 | 2.93 | 0.69 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 148.5 | -63.95 | -64.73 | 0.79 | 0.24 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 340.9 | -34.71 | -34.19 | 0.52 | 0.26 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 645.8 | -3.81 | -4.43 | 0.62 | 0.31 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 1009.9 | 18.78 | 18.47 | 0.31 | 0.15 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 1375.9 | 36.63 | 35.61 | 1.02 | 0.51 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 1633.5 | 46.61 | 47.63 | 1.02 | 0.43 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 1939.4 | 55.96 | 55.26 | 0.70 | 0.25 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 340.9 | 2301.8 | 64.54 | 64.10 | 0.44 | 0.14 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 28.2 | -120.85 | -121.25 | 0.40 | 0.07 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 64.7 | -112.33 | -112.95 | 0.62 | 0.11 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 148.5 | -96.75 | -97.14 | 0.40 | 0.08 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 340.9 | -67.85 | -66.46 | 1.39 | 0.42 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 645.8 | -35.52 | -35.37 | 0.16 | 0.08 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 1009.9 | -10.45 | -10.69 | 0.24 | 0.12 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 1375.9 | 10.06 | 9.78 | 0.27 | 0.14 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 1633.5 | 21.43 | 22.49 | 1.06 | 0.53 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 1939.4 | 32.32 | 32.13 | 0.18 | 0.09 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 645.8 | 2301.8 | 42.54 | 42.90 | 0.36 | 0.17 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 28.2 | -141.65 | -142.33 | 0.68 | 0.10 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 64.7 | -134.32 | -135.11 | 0.79 | 0.12 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 148.5 | -121.34 | -123.00 | 1.65 | 0.27 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 340.9 | -95.00 | -93.75 | 1.25 | 0.27 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 645.8 | -62.33 | -62.47 | 0.14 | 0.05 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 1009.9 | -35.57 | -35.91 | 0.34 | 0.17 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 1375.9 | -12.97 | -12.64 | 0.32 | 0.16 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 1633.5 | -0.84 | -1.60 | 0.76 | 0.38 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 1939.4 | 10.92 | 10.31 | 0.61 | 0.30 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1009.9 | 2301.8 | 22.16 | 21.56 | 0.60 | 0.30 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 28.2 | -168.82 | -171.84 | 3.02 | 0.35 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 64.7 | -163.22 | -166.49 | 3.27 | 0.39 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 148.5 | -152.89 | -156.35 | 3.46 | 0.44 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 340.9 | -129.50 | -133.15 | 3.65 | 0.55 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 645.8 | -96.89 | -100.46 | 3.58 | 0.71 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 1009.9 | -67.97 | -70.31 | 2.34 | 0.66 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 1375.9 | -43.55 | -46.99 | 3.44 | 1.46 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 1633.5 | -30.56 | -29.19 | 1.38 | 0.69 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 1939.4 | -17.78 | -21.10 | 3.32 | 1.66 |
| sg13g2_lgcp_1 | hot | hold_rising-GATE-fall | 1779.6 | 2301.8 | -5.33 | -4.94 | 0.38 | 0.19 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 42.7 | 42.7 | 101.98 | 98.30 | 3.68 | 0.75 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 42.7 | 225.0 | 87.66 | 84.41 | 3.24 | 0.77 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 42.7 | 807.6 | 98.61 | 100.93 | 2.31 | 0.46 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 42.7 | 1779.6 | 123.87 | 126.07 | 2.20 | 0.35 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 148.5 | 42.7 | 134.12 | 129.97 | 4.15 | 0.64 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 148.5 | 225.0 | 118.40 | 114.03 | 4.38 | 0.77 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 148.5 | 807.6 | 125.35 | 126.36 | 1.01 | 0.16 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 148.5 | 1779.6 | 148.54 | 149.56 | 1.02 | 0.14 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 340.9 | 42.7 | 173.21 | 170.01 | 3.19 | 0.38 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 340.9 | 225.0 | 155.65 | 151.31 | 4.33 | 0.57 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 340.9 | 807.6 | 158.25 | 159.66 | 1.41 | 0.18 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 340.9 | 1779.6 | 178.40 | 179.39 | 1.00 | 0.11 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 807.6 | 42.7 | 237.05 | 235.35 | 1.70 | 0.14 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 807.6 | 225.0 | 217.03 | 213.44 | 3.59 | 0.34 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 807.6 | 807.6 | 215.48 | 218.41 | 2.93 | 0.27 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 807.6 | 1779.6 | 233.07 | 235.91 | 2.85 | 0.24 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 1779.6 | 42.7 | 330.34 | 327.62 | 2.72 | 0.17 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 1779.6 | 225.0 | 307.41 | 301.56 | 5.85 | 0.39 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 1779.6 | 807.6 | 302.55 | 305.29 | 2.74 | 0.18 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-rise | 1779.6 | 1779.6 | 320.21 | 323.97 | 3.75 | 0.23 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 42.7 | 51.92 | 50.29 | 1.63 | 0.65 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 148.5 | 29.79 | 30.57 | 0.78 | 0.39 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 340.9 | 7.87 | 8.07 | 0.20 | 0.10 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 807.6 | -25.07 | -26.35 | 1.28 | 0.64 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 1499.4 | -59.43 | -58.57 | 0.86 | 0.29 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 42.7 | 2112.6 | -77.68 | -76.96 | 0.72 | 0.19 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 148.5 | 42.7 | 78.43 | 76.29 | 2.14 | 0.56 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 148.5 | 148.5 | 56.55 | 57.04 | 0.49 | 0.17 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 148.5 | 340.9 | 34.88 | 34.78 | 0.11 | 0.05 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 148.5 | 807.6 | 1.15 | -0.31 | 1.46 | 0.73 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 148.5 | 1499.4 | -35.36 | -35.03 | 0.33 | 0.17 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 148.5 | 2112.6 | -55.98 | -56.20 | 0.22 | 0.08 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 340.9 | 42.7 | 106.51 | 105.22 | 1.29 | 0.25 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 340.9 | 148.5 | 84.82 | 86.11 | 1.29 | 0.30 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 340.9 | 340.9 | 63.42 | 64.31 | 0.89 | 0.28 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 340.9 | 807.6 | 28.85 | 28.38 | 0.47 | 0.23 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 340.9 | 1499.4 | -9.91 | -8.71 | 1.20 | 0.60 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 340.9 | 2112.6 | -33.12 | -32.48 | 0.65 | 0.32 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 42.7 | 147.32 | 147.09 | 0.23 | 0.03 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 148.5 | 125.50 | 128.35 | 2.85 | 0.44 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 340.9 | 104.19 | 106.84 | 2.65 | 0.50 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 807.6 | 68.38 | 69.83 | 1.44 | 0.41 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 1499.4 | 26.65 | 29.38 | 2.73 | 1.36 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 807.6 | 2112.6 | 0.23 | 2.56 | 2.33 | 1.17 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 42.7 | 200.09 | 200.14 | 0.04 | 0.00 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 148.5 | 176.46 | 179.08 | 2.62 | 0.29 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 340.9 | 154.70 | 157.31 | 2.62 | 0.33 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 807.6 | 116.70 | 118.16 | 1.45 | 0.25 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 1499.4 | 70.87 | 73.61 | 2.75 | 0.75 |
| sg13g2_lgcp_1 | hot | setup_rising-GATE-fall | 1779.6 | 2112.6 | 40.53 | 42.92 | 2.39 | 1.11 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 42.7 | 42.7 | -97.29 | -96.98 | 0.31 | 0.06 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 42.7 | 225.0 | -84.27 | -85.02 | 0.75 | 0.18 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 42.7 | 807.6 | -68.76 | -70.79 | 2.03 | 0.57 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 42.7 | 1779.6 | -49.61 | -51.17 | 1.56 | 0.61 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 148.5 | 42.7 | -127.20 | -126.01 | 1.20 | 0.19 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 148.5 | 225.0 | -113.69 | -113.14 | 0.55 | 0.10 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 148.5 | 807.6 | -97.72 | -98.83 | 1.11 | 0.23 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 148.5 | 1779.6 | -78.62 | -79.52 | 0.90 | 0.23 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 340.9 | 42.7 | -158.77 | -158.43 | 0.34 | 0.04 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 340.9 | 225.0 | -144.52 | -144.45 | 0.07 | 0.01 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 340.9 | 807.6 | -127.50 | -129.21 | 1.71 | 0.26 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 340.9 | 1779.6 | -108.66 | -110.47 | 1.81 | 0.33 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 807.6 | 42.7 | -207.32 | -208.70 | 1.39 | 0.13 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 807.6 | 225.0 | -191.55 | -192.44 | 0.89 | 0.09 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 807.6 | 807.6 | -172.26 | -175.01 | 2.75 | 0.31 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 807.6 | 1779.6 | -153.26 | -156.47 | 3.21 | 0.41 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 1779.6 | 42.7 | -275.40 | -276.36 | 0.96 | 0.07 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 1779.6 | 225.0 | -257.40 | -256.90 | 0.50 | 0.04 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 1779.6 | 807.6 | -234.48 | -236.12 | 1.64 | 0.14 |
| sg13g2_dlhq_1 | hot | hold_falling-D-rise | 1779.6 | 1779.6 | -214.29 | -216.49 | 2.20 | 0.20 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 42.7 | -38.35 | -37.91 | 0.44 | 0.22 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 148.5 | -6.31 | -6.32 | 0.01 | 0.01 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 340.9 | 27.35 | 28.17 | 0.82 | 0.41 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 645.8 | 64.47 | 63.72 | 0.76 | 0.24 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 1009.9 | 95.47 | 96.67 | 1.21 | 0.25 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 42.7 | 1779.6 | 143.47 | 144.68 | 1.21 | 0.17 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 148.5 | 42.7 | -66.69 | -66.36 | 0.32 | 0.10 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 148.5 | 148.5 | -34.23 | -33.94 | 0.29 | 0.14 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 148.5 | 340.9 | -0.21 | 1.08 | 1.28 | 0.64 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 148.5 | 645.8 | 37.40 | 37.18 | 0.23 | 0.11 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 148.5 | 1009.9 | 68.82 | 68.81 | 0.00 | 0.00 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 148.5 | 1779.6 | 117.12 | 118.73 | 1.60 | 0.27 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 340.9 | 42.7 | -95.47 | -95.20 | 0.26 | 0.05 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 340.9 | 148.5 | -62.37 | -62.83 | 0.45 | 0.14 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 340.9 | 340.9 | -27.67 | -27.11 | 0.57 | 0.28 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 340.9 | 645.8 | 10.65 | 9.52 | 1.12 | 0.56 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 340.9 | 1009.9 | 42.61 | 41.61 | 1.00 | 0.48 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 340.9 | 1779.6 | 91.54 | 93.50 | 1.97 | 0.42 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 42.7 | -135.39 | -136.90 | 1.51 | 0.22 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 148.5 | -101.30 | -103.05 | 1.75 | 0.34 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 340.9 | -65.50 | -66.50 | 1.00 | 0.30 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 645.8 | -25.86 | -25.49 | 0.37 | 0.19 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 1009.9 | 7.06 | 5.11 | 1.96 | 0.98 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 807.6 | 1779.6 | 57.17 | 57.10 | 0.07 | 0.02 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 42.7 | -183.80 | -184.80 | 1.00 | 0.11 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 148.5 | -148.35 | -149.79 | 1.44 | 0.19 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 340.9 | -110.98 | -111.28 | 0.30 | 0.05 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 645.8 | -69.43 | -71.07 | 1.64 | 0.46 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 1009.9 | -35.05 | -36.80 | 1.76 | 0.88 |
| sg13g2_dlhq_1 | hot | hold_falling-D-fall | 1779.6 | 1779.6 | 16.92 | 17.43 | 0.52 | 0.26 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 42.7 | 42.7 | 102.77 | 102.12 | 0.65 | 0.13 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 42.7 | 225.0 | 98.98 | 96.56 | 2.42 | 0.50 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 42.7 | 807.6 | 130.38 | 127.65 | 2.72 | 0.43 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 42.7 | 1779.6 | 204.33 | 194.74 | 9.59 | 0.99 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 148.5 | 42.7 | 132.17 | 130.71 | 1.46 | 0.22 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 148.5 | 225.0 | 126.18 | 122.99 | 3.19 | 0.52 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 148.5 | 807.6 | 149.25 | 146.52 | 2.73 | 0.37 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 148.5 | 1779.6 | 209.91 | 202.11 | 7.80 | 0.77 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 340.9 | 42.7 | 163.37 | 162.84 | 0.53 | 0.07 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 340.9 | 225.0 | 155.28 | 152.94 | 2.34 | 0.31 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 340.9 | 807.6 | 170.41 | 168.22 | 2.19 | 0.26 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 340.9 | 1779.6 | 219.21 | 212.13 | 7.09 | 0.67 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 807.6 | 42.7 | 211.64 | 212.74 | 1.10 | 0.10 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 807.6 | 225.0 | 200.34 | 199.34 | 1.01 | 0.10 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 807.6 | 807.6 | 204.98 | 203.55 | 1.43 | 0.14 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 807.6 | 1779.6 | 238.65 | 232.21 | 6.44 | 0.55 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 1779.6 | 42.7 | 279.54 | 280.41 | 0.86 | 0.06 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 1779.6 | 225.0 | 264.32 | 262.59 | 1.73 | 0.13 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 1779.6 | 807.6 | 256.86 | 255.15 | 1.71 | 0.13 |
| sg13g2_dlhq_1 | hot | setup_falling-D-rise | 1779.6 | 1779.6 | 273.43 | 268.71 | 4.73 | 0.35 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 42.7 | 44.50 | 44.23 | 0.27 | 0.12 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 148.5 | 12.21 | 12.06 | 0.15 | 0.08 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 340.9 | -21.48 | -22.59 | 1.11 | 0.55 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 645.8 | -58.03 | -57.58 | 0.45 | 0.16 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 1009.9 | -87.73 | -87.57 | 0.16 | 0.04 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 42.7 | 1779.6 | -132.02 | -134.12 | 2.10 | 0.31 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 148.5 | 42.7 | 72.25 | 71.88 | 0.37 | 0.10 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 148.5 | 148.5 | 39.53 | 39.12 | 0.40 | 0.20 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 148.5 | 340.9 | 5.41 | 4.08 | 1.33 | 0.67 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 148.5 | 645.8 | -31.77 | -31.46 | 0.31 | 0.15 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 148.5 | 1009.9 | -62.19 | -62.18 | 0.01 | 0.00 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 148.5 | 1779.6 | -107.66 | -110.11 | 2.45 | 0.45 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 340.9 | 42.7 | 100.62 | 100.89 | 0.27 | 0.05 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 340.9 | 148.5 | 67.32 | 67.67 | 0.35 | 0.10 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 340.9 | 340.9 | 32.45 | 31.75 | 0.70 | 0.35 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 340.9 | 645.8 | -5.60 | -4.70 | 0.90 | 0.45 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 340.9 | 1009.9 | -36.82 | -36.20 | 0.62 | 0.31 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 340.9 | 1779.6 | -83.70 | -85.39 | 1.69 | 0.39 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 42.7 | 140.36 | 142.13 | 1.77 | 0.25 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 148.5 | 106.05 | 107.98 | 1.93 | 0.36 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 340.9 | 70.00 | 70.70 | 0.70 | 0.20 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 645.8 | 30.39 | 32.62 | 2.24 | 1.12 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 1009.9 | -2.06 | -0.07 | 1.98 | 0.99 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 807.6 | 1779.6 | -50.87 | -51.39 | 0.52 | 0.20 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 42.7 | 188.71 | 190.03 | 1.33 | 0.14 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 148.5 | 152.90 | 154.24 | 1.34 | 0.17 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 340.9 | 115.22 | 115.44 | 0.22 | 0.04 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 645.8 | 73.53 | 75.32 | 1.79 | 0.47 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 1009.9 | 39.36 | 40.68 | 1.32 | 0.65 |
| sg13g2_dlhq_1 | hot | setup_falling-D-fall | 1779.6 | 1779.6 | -11.90 | -12.96 | 1.06 | 0.53 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 42.7 | - | 87.37 | 86.80 | 0.56 | 0.13 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 148.5 | - | 122.45 | 124.44 | 1.99 | 0.32 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 340.9 | - | 167.97 | 172.12 | 4.15 | 0.48 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 807.6 | - | 230.37 | 237.42 | 7.05 | 0.59 |
| sg13g2_dlhq_1 | hot | min_pulse_width-GATE-rise | 1779.6 | - | 297.75 | 303.65 | 5.91 | 0.39 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 42.7 | 42.7 | -93.40 | -92.09 | 1.31 | 0.28 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 42.7 | 225.0 | -86.39 | -86.31 | 0.08 | 0.02 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 42.7 | 807.6 | -90.32 | -91.43 | 1.11 | 0.24 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 42.7 | 1779.6 | -106.13 | -107.29 | 1.16 | 0.22 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 148.5 | 42.7 | -121.08 | -119.01 | 2.07 | 0.35 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 148.5 | 225.0 | -113.76 | -113.29 | 0.47 | 0.08 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 148.5 | 807.6 | -117.26 | -118.19 | 0.93 | 0.16 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 148.5 | 1779.6 | -132.94 | -133.93 | 0.99 | 0.15 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 340.9 | 42.7 | -149.00 | -148.45 | 0.55 | 0.07 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 340.9 | 225.0 | -141.02 | -141.12 | 0.10 | 0.01 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 340.9 | 807.6 | -143.57 | -145.00 | 1.43 | 0.20 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 340.9 | 1779.6 | -159.08 | -160.75 | 1.67 | 0.21 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 807.6 | 42.7 | -188.05 | -189.04 | 0.99 | 0.10 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 807.6 | 225.0 | -178.66 | -179.06 | 0.40 | 0.04 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 807.6 | 807.6 | -179.18 | -181.94 | 2.76 | 0.30 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 807.6 | 1779.6 | -194.07 | -195.82 | 1.76 | 0.18 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 1779.6 | 42.7 | -235.86 | -236.58 | 0.72 | 0.06 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 1779.6 | 225.0 | -224.37 | -224.15 | 0.22 | 0.02 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 1779.6 | 807.6 | -221.70 | -223.26 | 1.56 | 0.14 |
| sg13g2_dllrq_1 | hot | hold_rising-D-fall | 1779.6 | 1779.6 | -235.04 | -237.18 | 2.14 | 0.18 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 42.7 | 42.7 | 99.52 | 97.81 | 1.71 | 0.35 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 42.7 | 225.0 | 100.38 | 97.65 | 2.73 | 0.56 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 42.7 | 807.6 | 146.19 | 143.69 | 2.50 | 0.35 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 42.7 | 1779.6 | 246.54 | 239.11 | 7.42 | 0.62 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 148.5 | 42.7 | 126.64 | 124.99 | 1.65 | 0.26 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 148.5 | 225.0 | 125.90 | 123.15 | 2.75 | 0.45 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 148.5 | 807.6 | 164.66 | 162.09 | 2.57 | 0.32 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 148.5 | 1779.6 | 253.08 | 246.44 | 6.64 | 0.54 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 340.9 | 42.7 | 154.18 | 153.28 | 0.90 | 0.12 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 340.9 | 225.0 | 151.69 | 149.87 | 1.82 | 0.24 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 340.9 | 807.6 | 183.71 | 181.69 | 2.02 | 0.22 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 340.9 | 1779.6 | 261.43 | 255.31 | 6.12 | 0.48 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 807.6 | 42.7 | 192.91 | 193.75 | 0.84 | 0.09 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 807.6 | 225.0 | 187.77 | 187.30 | 0.47 | 0.05 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 807.6 | 807.6 | 211.16 | 210.28 | 0.88 | 0.08 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 807.6 | 1779.6 | 275.91 | 270.92 | 4.99 | 0.37 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 1779.6 | 42.7 | 240.53 | 241.12 | 0.59 | 0.05 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 1779.6 | 225.0 | 232.15 | 230.67 | 1.48 | 0.13 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 1779.6 | 807.6 | 246.13 | 244.24 | 1.89 | 0.15 |
| sg13g2_dllrq_1 | hot | setup_rising-D-fall | 1779.6 | 1779.6 | 297.26 | 291.77 | 5.49 | 0.38 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 42.7 | - | 92.36 | 92.94 | 0.58 | 0.13 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 148.5 | - | 145.42 | 148.66 | 3.25 | 0.44 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 340.9 | - | 200.41 | 204.16 | 3.74 | 0.37 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 807.6 | - | 279.94 | 287.52 | 7.58 | 0.53 |
| sg13g2_dllrq_1 | hot | min_pulse_width-RESET_B-fall | 1779.6 | - | 384.35 | 390.80 | 6.44 | 0.33 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 28.2 | -11.64 | -12.25 | 0.61 | 0.31 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 64.7 | -26.00 | -25.98 | 0.02 | 0.01 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 148.5 | -47.18 | -47.93 | 0.75 | 0.31 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 340.9 | -77.25 | -78.85 | 1.60 | 0.41 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 807.6 | -117.23 | -120.98 | 3.75 | 0.62 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 42.7 | 1779.6 | -161.31 | -164.47 | 3.16 | 0.38 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 28.2 | 1.05 | 0.60 | 0.45 | 0.23 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 64.7 | -12.41 | -12.54 | 0.13 | 0.07 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 148.5 | -32.57 | -33.62 | 1.05 | 0.53 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 340.9 | -61.52 | -63.69 | 2.17 | 0.68 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 807.6 | -100.72 | -105.09 | 4.38 | 0.83 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 148.5 | 1779.6 | -144.93 | -149.06 | 4.13 | 0.55 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 28.2 | 16.14 | 15.55 | 0.60 | 0.30 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 64.7 | 2.82 | 2.61 | 0.21 | 0.10 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 148.5 | -17.18 | -18.28 | 1.09 | 0.55 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 340.9 | -46.01 | -48.18 | 2.17 | 0.90 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 807.6 | -85.07 | -89.03 | 3.96 | 0.89 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 340.9 | 1779.6 | -129.65 | -133.51 | 3.85 | 0.58 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 28.2 | 43.88 | 44.25 | 0.36 | 0.16 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 64.7 | 30.58 | 31.38 | 0.80 | 0.40 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 148.5 | 10.50 | 10.42 | 0.09 | 0.04 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 340.9 | -18.31 | -19.39 | 1.07 | 0.54 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 807.6 | -57.21 | -60.09 | 2.88 | 0.96 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 807.6 | 1779.6 | -101.94 | -104.43 | 2.50 | 0.48 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 28.2 | 88.38 | 89.31 | 0.93 | 0.21 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 64.7 | 75.19 | 76.56 | 1.37 | 0.36 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 148.5 | 55.21 | 55.78 | 0.57 | 0.20 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 340.9 | 26.55 | 26.29 | 0.26 | 0.13 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 807.6 | -12.02 | -13.87 | 1.85 | 0.93 |
| sg13g2_dllrq_1 | hot | recovery_rising-RESET_B-rise | 1779.6 | 1779.6 | -56.33 | -57.42 | 1.08 | 0.38 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 42.7 | 41.95 | 42.43 | 0.48 | 0.23 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 148.5 | 71.75 | 70.98 | 0.77 | 0.22 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 340.9 | 101.18 | 101.27 | 0.09 | 0.02 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 807.6 | 140.61 | 142.52 | 1.91 | 0.27 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 42.7 | 1779.6 | 184.93 | 186.10 | 1.17 | 0.13 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 148.5 | 42.7 | 23.73 | 25.53 | 1.80 | 0.90 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 148.5 | 148.5 | 53.37 | 53.88 | 0.51 | 0.19 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 148.5 | 340.9 | 82.57 | 84.05 | 1.48 | 0.35 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 148.5 | 807.6 | 121.81 | 125.11 | 3.30 | 0.53 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 148.5 | 1779.6 | 166.13 | 168.72 | 2.59 | 0.31 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 340.9 | 42.7 | 6.13 | 8.01 | 1.88 | 0.94 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 340.9 | 148.5 | 35.66 | 36.28 | 0.62 | 0.31 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 340.9 | 340.9 | 64.75 | 66.13 | 1.39 | 0.42 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 340.9 | 807.6 | 103.93 | 107.04 | 3.11 | 0.58 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 340.9 | 1779.6 | 148.43 | 151.12 | 2.69 | 0.36 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 807.6 | 42.7 | -23.35 | -22.72 | 0.64 | 0.32 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 807.6 | 148.5 | 6.14 | 5.71 | 0.43 | 0.21 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 807.6 | 340.9 | 35.13 | 35.68 | 0.54 | 0.27 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 807.6 | 807.6 | 74.16 | 76.57 | 2.41 | 0.63 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 807.6 | 1779.6 | 118.81 | 124.56 | 5.75 | 0.92 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 42.7 | -67.80 | -67.36 | 0.44 | 0.13 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 148.5 | -38.46 | -39.28 | 0.83 | 0.41 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 340.9 | -9.62 | -9.54 | 0.08 | 0.04 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 807.6 | 29.19 | 30.97 | 1.78 | 0.89 |
| sg13g2_dllrq_1 | hot | removal_rising-RESET_B-rise | 1779.6 | 1779.6 | 73.69 | 74.85 | 1.16 | 0.31 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 28.2 | 42.7 | -71.81 | -69.61 | 2.20 | 0.63 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 28.2 | 148.5 | -40.71 | -40.09 | 0.62 | 0.31 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 28.2 | 340.9 | -11.41 | -9.60 | 1.81 | 0.91 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 28.2 | 645.8 | 17.58 | 17.71 | 0.13 | 0.07 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 28.2 | 1009.9 | 36.70 | 36.94 | 0.23 | 0.12 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 28.2 | 1499.4 | 52.98 | 52.73 | 0.25 | 0.09 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 28.2 | 2112.6 | 65.17 | 65.07 | 0.11 | 0.03 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 64.7 | 42.7 | -84.97 | -82.51 | 2.46 | 0.60 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 64.7 | 148.5 | -53.84 | -52.95 | 0.89 | 0.33 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 64.7 | 340.9 | -24.55 | -22.51 | 2.04 | 1.02 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 64.7 | 645.8 | 4.48 | 4.82 | 0.34 | 0.17 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 64.7 | 1009.9 | 23.76 | 24.25 | 0.49 | 0.25 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 64.7 | 1499.4 | 40.21 | 40.27 | 0.05 | 0.03 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 64.7 | 2112.6 | 52.50 | 52.63 | 0.13 | 0.05 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 148.5 | 42.7 | -105.40 | -103.40 | 2.00 | 0.39 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 148.5 | 148.5 | -74.36 | -73.82 | 0.54 | 0.15 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 148.5 | 340.9 | -44.98 | -43.33 | 1.65 | 0.76 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 148.5 | 645.8 | -15.77 | -15.73 | 0.04 | 0.02 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 148.5 | 1009.9 | 3.81 | 4.04 | 0.23 | 0.11 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 148.5 | 1499.4 | 20.63 | 20.44 | 0.19 | 0.09 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 148.5 | 2112.6 | 33.16 | 33.04 | 0.12 | 0.06 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 340.9 | 42.7 | -136.52 | -135.64 | 0.88 | 0.13 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 340.9 | 148.5 | -105.55 | -106.11 | 0.55 | 0.10 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 340.9 | 340.9 | -75.99 | -75.25 | 0.73 | 0.20 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 340.9 | 645.8 | -46.34 | -47.35 | 1.00 | 0.42 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 340.9 | 1009.9 | -26.28 | -27.10 | 0.82 | 0.41 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 340.9 | 1499.4 | -8.88 | -10.14 | 1.26 | 0.63 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 340.9 | 2112.6 | 4.14 | 4.27 | 0.12 | 0.06 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 42.7 | -184.62 | -185.37 | 0.75 | 0.08 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 148.5 | -153.47 | -154.60 | 1.14 | 0.15 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 340.9 | -123.49 | -124.29 | 0.80 | 0.13 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 645.8 | -92.91 | -95.36 | 2.45 | 0.51 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 1009.9 | -71.96 | -74.12 | 2.16 | 0.58 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 1499.4 | -53.55 | -56.22 | 2.67 | 0.95 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 807.6 | 2112.6 | -39.61 | -42.11 | 2.50 | 1.19 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 42.7 | -252.49 | -252.93 | 0.44 | 0.03 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 148.5 | -220.85 | -222.50 | 1.65 | 0.15 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 340.9 | -189.89 | -190.41 | 0.52 | 0.05 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 645.8 | -157.84 | -159.80 | 1.97 | 0.25 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 1009.9 | -135.46 | -137.09 | 1.63 | 0.24 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 1499.4 | -115.51 | -117.63 | 2.11 | 0.36 |
| sg13g2_dllrq_1 | hot | hold_rising-D-rise (left out) | 1779.6 | 2112.6 | -100.19 | -102.16 | 1.97 | 0.39 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 28.2 | - | 101.06 | 100.12 | 0.94 | 0.19 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 64.7 | - | 104.88 | 102.84 | 2.04 | 0.40 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 148.5 | - | 129.95 | 131.35 | 1.39 | 0.21 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 340.9 | - | 180.05 | 182.68 | 2.63 | 0.29 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 807.6 | - | 264.72 | 270.85 | 6.13 | 0.45 |
| sg13g2_dllrq_1 | hot | min_pulse_width-GATE_N-fall (left out) | 1779.6 | - | 388.50 | 393.63 | 5.13 | 0.26 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 28.2 | 42.7 | 81.88 | 79.57 | 2.31 | 0.58 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 28.2 | 148.5 | 49.39 | 48.58 | 0.81 | 0.34 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 28.2 | 340.9 | 18.80 | 16.65 | 2.15 | 1.07 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 28.2 | 645.8 | -11.32 | -11.81 | 0.49 | 0.24 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 28.2 | 1009.9 | -30.66 | -31.31 | 0.65 | 0.33 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 28.2 | 1499.4 | -46.49 | -46.70 | 0.22 | 0.09 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 28.2 | 2112.6 | -57.41 | -57.70 | 0.30 | 0.10 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 64.7 | 42.7 | 94.38 | 91.88 | 2.49 | 0.54 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 64.7 | 148.5 | 62.02 | 61.00 | 1.02 | 0.34 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 64.7 | 340.9 | 31.56 | 29.23 | 2.33 | 1.16 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 64.7 | 645.8 | 1.47 | 0.85 | 0.62 | 0.31 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 64.7 | 1009.9 | -18.02 | -18.81 | 0.79 | 0.40 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 64.7 | 1499.4 | -34.11 | -34.50 | 0.39 | 0.19 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 64.7 | 2112.6 | -45.23 | -45.72 | 0.49 | 0.21 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 148.5 | 42.7 | 113.99 | 111.88 | 2.10 | 0.38 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 148.5 | 148.5 | 81.85 | 81.16 | 0.69 | 0.17 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 148.5 | 340.9 | 51.47 | 49.48 | 1.99 | 0.81 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 148.5 | 645.8 | 21.34 | 21.06 | 0.28 | 0.14 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 148.5 | 1009.9 | 1.59 | 1.07 | 0.52 | 0.26 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 148.5 | 1499.4 | -14.96 | -15.05 | 0.09 | 0.04 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 148.5 | 2112.6 | -26.57 | -26.87 | 0.30 | 0.15 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 340.9 | 42.7 | 144.08 | 142.90 | 1.18 | 0.17 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 340.9 | 148.5 | 112.23 | 112.64 | 0.41 | 0.07 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 340.9 | 340.9 | 81.85 | 80.70 | 1.15 | 0.28 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 340.9 | 645.8 | 51.47 | 52.22 | 0.76 | 0.29 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 340.9 | 1009.9 | 31.23 | 31.65 | 0.42 | 0.21 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 340.9 | 1499.4 | 13.98 | 14.84 | 0.86 | 0.43 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 340.9 | 2112.6 | 1.61 | 2.29 | 0.68 | 0.34 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 42.7 | 191.07 | 191.57 | 0.50 | 0.05 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 148.5 | 159.32 | 161.12 | 1.80 | 0.22 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 340.9 | 128.72 | 129.22 | 0.50 | 0.08 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 645.8 | 97.56 | 99.76 | 2.20 | 0.44 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 1009.9 | 76.40 | 78.39 | 1.99 | 0.51 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 1499.4 | 58.01 | 60.34 | 2.33 | 0.77 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 807.6 | 2112.6 | 44.42 | 46.50 | 2.08 | 0.89 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 42.7 | 258.03 | 258.32 | 0.30 | 0.02 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 148.5 | 225.99 | 227.38 | 1.39 | 0.12 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 340.9 | 194.65 | 194.89 | 0.24 | 0.02 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 645.8 | 162.26 | 163.93 | 1.67 | 0.20 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 1009.9 | 139.62 | 141.08 | 1.46 | 0.21 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 1499.4 | 119.55 | 121.30 | 1.74 | 0.29 |
| sg13g2_dllrq_1 | hot | setup_rising-D-rise (left out) | 1779.6 | 2112.6 | 104.28 | 105.90 | 1.62 | 0.31 |
