# Power against the shipped typ tables

Each point's error is |ours - shipped| / |shipped|, and each cell is judged by its own median, at most 35 % for its output power and for its hidden power each; the pooled medians are for reading only. Hidden power: OpenSTA uses only the mean of a group's rise and fall, so the mean of each shipped group (a scalar table counts at its value on every slew) is set against the mean of each of ours on the same pin whose when selects a common state of the cell; a shipped group without when counts on every state where its pin has no group with a when, and is not compared beside such groups. Output power of a cell with one output: our table as the library books it beside its input groups, the event less the related pin's reference energy, as the shipped table holds it. Output power of a cell with more outputs: each table row run again with every output at the index load, the whole event on each pin and half the other output's C V^2 added on each edge, as the shipped tables hold it.

| cell | output power points | median | ours from | hidden power points | median | ours from | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 294 | 6.8 % | rerun, both outputs loaded | 112 | 15.3 % | the library | PASS |
| sg13g2_lgcp_1 | 98 | 5.9 % | the library | 28 | 6.2 % | the library | PASS |
| sg13g2_dlhq_1 | 196 | 5.2 % | the library | 21 | 11.3 % | the library | PASS |
| sg13g2_dllrq_1 | 294 | 110.3 % | its results, booked with hidden power (left out) | 55 | 32.0 % | the library | PASS |

Pooled over the written cells, for reading: output power 5.9 %, hidden power 14.4 %. Shipped input groups without when beside groups with a when on the same pin, not compared: 9, of which 9 repeat, edge by edge, a table of a group with a when. Shipped means of zero, where rise and fall cancel, not compared: 1; sg13g2_dllrq_1 RESET_B when (!D * GATE_N * !Q) against our !Q & GATE_N & !D at slew 7.

## Shipped groups that contradict themselves

These stay in their cell's median. Energies in fJ at each index slew.

| cell | pin | edge | shipped when | shipped | our when | ours |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | fall | (D * RESET_B * Q * !Q_N) | 20.72, 20.37, 20.43, 20.71, 21.54, 23.83, 29.16 | D & RESET_B & Q | 12.36, 12.06, 12.12, 12.47, 13.44, 15.74, 20.85 |
| sg13g2_lgcp_1 | GATE | rise | !CLK | 19.24, 19.96, 20.03, 20.02, 20.36, 21.66, 24.82 | !CLK | 7.87, 7.67, 7.61, 7.66, 8.04, 9.34, 12.62 |
| sg13g2_lgcp_1 | GATE | fall | !CLK | 13.15, 26.08, 28.22, 28.63, 29.18, 30.62, 34.06 | !CLK | 13.56, 13.41, 13.38, 13.45, 13.88, 15.27, 18.67 |
| sg13g2_dlhq_1 | GATE | fall | (!D * !Q) | 14.80, 14.88, 14.93, 15.22, 16.03, 18.07, 22.49 | !D & !Q | 9.36, 9.12, 9.20, 9.52, 10.37, 12.39, 16.82 |
| sg13g2_dllrq_1 | D | rise | !RESET_B | 11.84, 11.52, 11.56, 11.78, 12.44, 14.01, 17.44 | !RESET_B & GATE_N | 1.31, 1.11, 1.17, 1.43, 2.12, 3.72, 7.20 |
| sg13g2_dllrq_1 | D | rise | !RESET_B | 11.84, 11.52, 11.56, 11.78, 12.44, 14.01, 17.44 | !RESET_B & !GATE_N | 6.54, 6.30, 6.35, 6.61, 7.32, 8.95, 12.49 |
| sg13g2_dllrq_1 | D | fall | !RESET_B | 14.25, 17.49, 17.73, 18.02, 18.71, 20.32, 23.89 | !RESET_B & GATE_N | 4.82, 4.69, 4.77, 5.05, 5.77, 7.40, 10.93 |
| sg13g2_dllrq_1 | D | fall | !RESET_B | 14.25, 17.49, 17.73, 18.02, 18.71, 20.32, 23.89 | !RESET_B & !GATE_N | 11.95, 11.75, 11.80, 12.06, 12.75, 14.38, 17.96 |

## Left-out parts measured again

Each hidden- or output-power part that config/left_out.toml leaves out at typ is measured again from the results of any build that makes it, by its cell's own median. It fails when it now lies within 35 %, so that it is written, or more than a tenth of the entry's figure from the entry's error.

| cell | part left out | entry's error | measured | verdict |
| --- | --- | --- | --- | --- |
| sg13g2_dllrq_1 | output_power | 110.3 % | 110.3 % | as the entry states |

## Output power by row

| cell | pin | related | when | edge | row | median error |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | Q | CLK | - | fall | 0 | 4.7 % |
| sg13g2_dfrbp_1 | Q | CLK | - | rise | 0 | 5.0 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | fall | 0 | 4.7 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | rise | 0 | 5.2 % |
| sg13g2_dfrbp_1 | Q | CLK | - | fall | 1 | 4.8 % |
| sg13g2_dfrbp_1 | Q | CLK | - | rise | 1 | 5.2 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | fall | 1 | 4.9 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | rise | 1 | 5.2 % |
| sg13g2_dfrbp_1 | Q | CLK | - | fall | 2 | 5.0 % |
| sg13g2_dfrbp_1 | Q | CLK | - | rise | 2 | 5.2 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | fall | 2 | 5.1 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | rise | 2 | 5.2 % |
| sg13g2_dfrbp_1 | Q | CLK | - | fall | 3 | 4.6 % |
| sg13g2_dfrbp_1 | Q | CLK | - | rise | 3 | 4.9 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | fall | 3 | 4.6 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | rise | 3 | 5.0 % |
| sg13g2_dfrbp_1 | Q | CLK | - | fall | 4 | 4.9 % |
| sg13g2_dfrbp_1 | Q | CLK | - | rise | 4 | 5.0 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | fall | 4 | 4.9 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | rise | 4 | 5.0 % |
| sg13g2_dfrbp_1 | Q | CLK | - | fall | 5 | 4.6 % |
| sg13g2_dfrbp_1 | Q | CLK | - | rise | 5 | 4.7 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | fall | 5 | 4.6 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | rise | 5 | 4.7 % |
| sg13g2_dfrbp_1 | Q | CLK | - | fall | 6 | 4.0 % |
| sg13g2_dfrbp_1 | Q | CLK | - | rise | 6 | 4.2 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | fall | 6 | 4.1 % |
| sg13g2_dfrbp_1 | Q_N | CLK | - | rise | 6 | 4.2 % |
| sg13g2_dfrbp_1 | Q | RESET_B | - | fall | 0 | 20.7 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | - | rise | 0 | 20.1 % |
| sg13g2_dfrbp_1 | Q | RESET_B | - | fall | 1 | 20.2 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | - | rise | 1 | 19.6 % |
| sg13g2_dfrbp_1 | Q | RESET_B | - | fall | 2 | 19.8 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | - | rise | 2 | 19.1 % |
| sg13g2_dfrbp_1 | Q | RESET_B | - | fall | 3 | 19.9 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | - | rise | 3 | 19.2 % |
| sg13g2_dfrbp_1 | Q | RESET_B | - | fall | 4 | 19.9 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | - | rise | 4 | 19.6 % |
| sg13g2_dfrbp_1 | Q | RESET_B | - | fall | 5 | 21.2 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | - | rise | 5 | 20.9 % |
| sg13g2_dfrbp_1 | Q | RESET_B | - | fall | 6 | 24.7 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | - | rise | 6 | 24.0 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | fall | 0 | 10.2 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | fall | 1 | 8.3 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | fall | 2 | 8.6 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | fall | 3 | 8.8 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | fall | 4 | 6.5 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | fall | 5 | 5.7 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | fall | 6 | 5.1 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | rise | 0 | 4.9 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | rise | 1 | 4.9 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | rise | 2 | 5.8 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | rise | 3 | 5.6 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | rise | 4 | 4.9 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | rise | 5 | 3.9 % |
| sg13g2_lgcp_1 | GCLK | CLK | - | rise | 6 | 1.9 % |
| sg13g2_dlhq_1 | Q | D | - | fall | 0 | 7.7 % |
| sg13g2_dlhq_1 | Q | D | - | fall | 1 | 8.6 % |
| sg13g2_dlhq_1 | Q | D | - | fall | 2 | 8.4 % |
| sg13g2_dlhq_1 | Q | D | - | fall | 3 | 8.0 % |
| sg13g2_dlhq_1 | Q | D | - | fall | 4 | 9.0 % |
| sg13g2_dlhq_1 | Q | D | - | fall | 5 | 8.4 % |
| sg13g2_dlhq_1 | Q | D | - | fall | 6 | 6.8 % |
| sg13g2_dlhq_1 | Q | D | - | rise | 0 | 4.4 % |
| sg13g2_dlhq_1 | Q | D | - | rise | 1 | 4.9 % |
| sg13g2_dlhq_1 | Q | D | - | rise | 2 | 5.2 % |
| sg13g2_dlhq_1 | Q | D | - | rise | 3 | 5.2 % |
| sg13g2_dlhq_1 | Q | D | - | rise | 4 | 5.7 % |
| sg13g2_dlhq_1 | Q | D | - | rise | 5 | 5.5 % |
| sg13g2_dlhq_1 | Q | D | - | rise | 6 | 4.3 % |
| sg13g2_dlhq_1 | Q | GATE | - | fall | 0 | 4.8 % |
| sg13g2_dlhq_1 | Q | GATE | - | fall | 1 | 5.7 % |
| sg13g2_dlhq_1 | Q | GATE | - | fall | 2 | 5.4 % |
| sg13g2_dlhq_1 | Q | GATE | - | fall | 3 | 5.8 % |
| sg13g2_dlhq_1 | Q | GATE | - | fall | 4 | 5.6 % |
| sg13g2_dlhq_1 | Q | GATE | - | fall | 5 | 5.8 % |
| sg13g2_dlhq_1 | Q | GATE | - | fall | 6 | 5.7 % |
| sg13g2_dlhq_1 | Q | GATE | - | rise | 0 | 2.9 % |
| sg13g2_dlhq_1 | Q | GATE | - | rise | 1 | 3.3 % |
| sg13g2_dlhq_1 | Q | GATE | - | rise | 2 | 3.3 % |
| sg13g2_dlhq_1 | Q | GATE | - | rise | 3 | 3.8 % |
| sg13g2_dlhq_1 | Q | GATE | - | rise | 4 | 4.0 % |
| sg13g2_dlhq_1 | Q | GATE | - | rise | 5 | 3.6 % |
| sg13g2_dlhq_1 | Q | GATE | - | rise | 6 | 3.0 % |
| sg13g2_dllrq_1 | Q | D | - | fall | 0 | 275.6 % |
| sg13g2_dllrq_1 | Q | D | - | fall | 1 | 2759.8 % |
| sg13g2_dllrq_1 | Q | D | - | fall | 2 | 3765.3 % |
| sg13g2_dllrq_1 | Q | D | - | fall | 3 | 4518.1 % |
| sg13g2_dllrq_1 | Q | D | - | fall | 4 | 5181.3 % |
| sg13g2_dllrq_1 | Q | D | - | fall | 5 | 6330.5 % |
| sg13g2_dllrq_1 | Q | D | - | fall | 6 | 32980.0 % |
| sg13g2_dllrq_1 | Q | D | - | rise | 0 | 121.3 % |
| sg13g2_dllrq_1 | Q | D | - | rise | 1 | 118.6 % |
| sg13g2_dllrq_1 | Q | D | - | rise | 2 | 116.3 % |
| sg13g2_dllrq_1 | Q | D | - | rise | 3 | 114.3 % |
| sg13g2_dllrq_1 | Q | D | - | rise | 4 | 119.5 % |
| sg13g2_dllrq_1 | Q | D | - | rise | 5 | 117.6 % |
| sg13g2_dllrq_1 | Q | D | - | rise | 6 | 120.0 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | fall | 0 | 115.2 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | fall | 1 | 132.8 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | fall | 2 | 130.7 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | fall | 3 | 128.1 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | fall | 4 | 126.1 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | fall | 5 | 123.8 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | fall | 6 | 131.4 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | rise | 0 | 87.0 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | rise | 1 | 97.4 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | rise | 2 | 94.4 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | rise | 3 | 92.8 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | rise | 4 | 92.2 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | rise | 5 | 92.8 % |
| sg13g2_dllrq_1 | Q | GATE_N | - | rise | 6 | 99.7 % |
| sg13g2_dllrq_1 | Q | RESET_B | !GATE_N & !RESET_B | fall | 0 | 1.6 % |
| sg13g2_dllrq_1 | Q | RESET_B | !GATE_N & !RESET_B | fall | 1 | 2.0 % |
| sg13g2_dllrq_1 | Q | RESET_B | !GATE_N & !RESET_B | fall | 2 | 1.7 % |
| sg13g2_dllrq_1 | Q | RESET_B | !GATE_N & !RESET_B | fall | 3 | 1.7 % |
| sg13g2_dllrq_1 | Q | RESET_B | !GATE_N & !RESET_B | fall | 4 | 1.7 % |
| sg13g2_dllrq_1 | Q | RESET_B | !GATE_N & !RESET_B | fall | 5 | 1.2 % |
| sg13g2_dllrq_1 | Q | RESET_B | !GATE_N & !RESET_B | fall | 6 | 0.3 % |
| sg13g2_dllrq_1 | Q | RESET_B | GATE_N & !RESET_B | fall | 0 | 97.1 % |
| sg13g2_dllrq_1 | Q | RESET_B | GATE_N & !RESET_B | fall | 1 | 95.4 % |
| sg13g2_dllrq_1 | Q | RESET_B | GATE_N & !RESET_B | fall | 2 | 91.4 % |
| sg13g2_dllrq_1 | Q | RESET_B | GATE_N & !RESET_B | fall | 3 | 83.8 % |
| sg13g2_dllrq_1 | Q | RESET_B | GATE_N & !RESET_B | fall | 4 | 74.6 % |
| sg13g2_dllrq_1 | Q | RESET_B | GATE_N & !RESET_B | fall | 5 | 57.9 % |
| sg13g2_dllrq_1 | Q | RESET_B | GATE_N & !RESET_B | fall | 6 | 37.0 % |

## Hidden power by group

Means of rise and fall in fJ at each index slew.

| cell | pin | shipped when | our when | shipped | ours | median error |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | (D * RESET_B * Q * !Q_N) | D & RESET_B & Q | 15.89, 15.53, 15.56, 15.82, 16.69, 18.93, 24.07 | 9.99, 9.66, 9.71, 10.04, 10.99, 13.28, 18.36 | 36.5 % |
| sg13g2_dfrbp_1 | CLK | (D * RESET_B * !Q * Q_N) | D & RESET_B & !Q | 10.34, 10.16, 10.17, 10.33, 10.75, 11.88, 14.56 | 9.99, 9.66, 9.71, 10.04, 10.99, 13.28, 18.36 | 4.6 % |
| sg13g2_dfrbp_1 | CLK | (D * !RESET_B * !Q * Q_N) | D & !RESET_B | 11.16, 10.80, 10.83, 11.12, 12.02, 14.23, 19.24 | 10.04, 9.72, 9.76, 10.10, 11.05, 13.34, 18.42 | 9.2 % |
| sg13g2_dfrbp_1 | CLK | (!D * RESET_B * Q * !Q_N) | !D & RESET_B & Q | 20.21, 19.58, 19.48, 19.51, 19.95, 21.07, 23.61 | 10.01, 9.68, 9.73, 10.06, 11.03, 13.32, 18.40 | 48.4 % |
| sg13g2_dfrbp_1 | CLK | (!D * RESET_B * !Q * Q_N) | !D & RESET_B & !Q | 10.77, 10.41, 10.44, 10.72, 11.63, 13.84, 18.85 | 10.01, 9.68, 9.73, 10.06, 11.03, 13.32, 18.40 | 6.1 % |
| sg13g2_dfrbp_1 | CLK | (!D * !RESET_B * !Q * Q_N) | !D & !RESET_B | 11.16, 10.80, 10.83, 11.12, 12.01, 14.23, 19.24 | 10.02, 9.70, 9.75, 10.08, 11.04, 13.33, 18.40 | 9.3 % |
| sg13g2_dfrbp_1 | D | CLK | CLK & RESET_B & Q | 1.34, 1.24, 1.29, 1.43, 1.79, 2.67, 4.57 | 1.57, 1.46, 1.49, 1.64, 2.02, 2.89, 4.77 | 14.7 % |
| sg13g2_dfrbp_1 | D | CLK | CLK & RESET_B & !Q | 1.34, 1.24, 1.29, 1.43, 1.79, 2.67, 4.57 | 1.57, 1.45, 1.49, 1.63, 2.01, 2.88, 4.76 | 14.4 % |
| sg13g2_dfrbp_1 | D | CLK | CLK & !RESET_B | 1.34, 1.24, 1.29, 1.43, 1.79, 2.67, 4.57 | 0.19, 0.19, 0.19, 0.20, 0.21, 0.22, 0.20 | 85.9 % |
| sg13g2_dfrbp_1 | D | (!CLK * RESET_B) | !CLK & RESET_B & Q | 10.29, 10.20, 10.22, 10.30, 10.63, 11.53, 13.57 | 9.15, 9.05, 9.05, 9.16, 9.54, 10.48, 12.60 | 11.1 % |
| sg13g2_dfrbp_1 | D | (!CLK * RESET_B) | !CLK & RESET_B & !Q | 10.29, 10.20, 10.22, 10.30, 10.63, 11.53, 13.57 | 9.11, 9.00, 9.01, 9.12, 9.50, 10.43, 12.55 | 11.5 % |
| sg13g2_dfrbp_1 | D | (!CLK * !RESET_B) | !CLK & !RESET_B | 0.11, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12 | 0.17, 0.18, 0.18, 0.19, 0.20, 0.21, 0.19 | 58.7 % |
| sg13g2_dfrbp_1 | RESET_B | (CLK * D * !Q * Q_N) | !Q & CLK & D | 16.83, 16.52, 16.47, 16.53, 17.01, 18.45, 21.85 | 2.12, 2.01, 2.02, 2.11, 2.40, 3.16, 4.86 | 87.2 % |
| sg13g2_dfrbp_1 | RESET_B | (CLK * !D * !Q * Q_N) | !Q & CLK & !D | 0.22, 0.16, 0.15, 0.13, 0.12, 0.11, 0.10 | 0.03, 0.01, 0.01, 0.01, 0.01, 0.02, 0.02 | 89.7 % |
| sg13g2_dfrbp_1 | RESET_B | (!CLK * D * !Q * Q_N) | !Q & !CLK & D | 11.61, 11.35, 11.29, 11.24, 11.50, 12.44, 14.90 | 9.98, 9.74, 9.68, 9.72, 10.09, 11.20, 13.76 | 13.5 % |
| sg13g2_dfrbp_1 | RESET_B | (!CLK * !D * !Q * Q_N) | !Q & !CLK & !D | 0.20, 0.16, 0.15, 0.14, 0.14, 0.13, 0.12 | 0.01, 0.00, 0.00, 0.00, -0.00, 0.00, 0.01 | 98.9 % |
| sg13g2_lgcp_1 | CLK | none | !GATE & !GCLK | 8.04, 7.73, 7.77, 8.05, 8.84, 10.74, 15.10 | 7.50, 7.23, 7.29, 7.60, 8.46, 10.46, 14.84 | 5.6 % |
| sg13g2_lgcp_1 | CLK | none | GATE & !GCLK | 8.04, 7.73, 7.77, 8.05, 8.84, 10.74, 15.10 | 7.50, 7.23, 7.29, 7.60, 8.46, 10.46, 14.84 | 5.6 % |
| sg13g2_lgcp_1 | CLK | none | GCLK | 8.04, 7.73, 7.77, 8.05, 8.84, 10.74, 15.10 | 7.50, 7.23, 7.29, 7.60, 8.46, 10.46, 14.84 | 5.6 % |
| sg13g2_lgcp_1 | GATE | !CLK | !CLK | 16.19, 23.02, 24.12, 24.32, 24.77, 26.14, 29.44 | 10.72, 10.54, 10.50, 10.55, 10.96, 12.31, 15.65 | 54.2 % |
| sg13g2_dlhq_1 | D | (!GATE * Q) | !GATE & Q | 3.70, 3.53, 3.57, 3.83, 4.46, 6.02, 9.54 | 3.28, 3.11, 3.18, 3.45, 4.15, 5.76, 9.25 | 10.0 % |
| sg13g2_dlhq_1 | D | (!GATE * !Q) | !GATE & !Q | 3.72, 3.54, 3.58, 3.83, 4.45, 6.02, 9.54 | 3.30, 3.13, 3.20, 3.46, 4.16, 5.77, 9.26 | 9.5 % |
| sg13g2_dlhq_1 | GATE | (!D * !Q) | !D & !Q | 11.57, 11.46, 11.47, 11.76, 12.54, 14.52, 18.87 | 7.44, 7.18, 7.23, 7.53, 8.37, 10.36, 14.72 | 35.6 % |
| sg13g2_dllrq_1 | D | (GATE_N * RESET_B * Q) | GATE_N & RESET_B & Q | 3.63, 3.47, 3.52, 3.77, 4.41, 6.00, 9.47 | 3.13, 2.97, 3.04, 3.32, 4.03, 5.65, 9.15 | 12.0 % |
| sg13g2_dllrq_1 | D | !RESET_B | !RESET_B & GATE_N | 13.05, 14.50, 14.64, 14.90, 15.57, 17.17, 20.66 | 3.07, 2.90, 2.97, 3.24, 3.94, 5.56, 9.07 | 76.5 % |
| sg13g2_dllrq_1 | D | !RESET_B | !RESET_B & !GATE_N | 13.05, 14.50, 14.64, 14.90, 15.57, 17.17, 20.66 | 9.24, 9.02, 9.08, 9.34, 10.04, 11.67, 15.22 | 35.6 % |
| sg13g2_dllrq_1 | GATE_N | (D * !RESET_B * !Q) | !RESET_B & D | 13.04, 12.73, 12.76, 13.02, 13.75, 15.61, 19.91 | 12.15, 11.88, 11.92, 12.21, 13.03, 15.02, 19.41 | 6.2 % |
| sg13g2_dllrq_1 | GATE_N | (!D * RESET_B * !Q) | RESET_B & !D & !Q | 7.55, 7.60, 7.62, 7.76, 8.18, 9.18, 11.50 | 7.54, 7.28, 7.34, 7.65, 8.52, 10.52, 14.92 | 4.1 % |
| sg13g2_dllrq_1 | GATE_N | (!D * !RESET_B * !Q) | !RESET_B & !D | 11.53, 11.44, 11.44, 11.73, 12.51, 14.46, 18.85 | 7.54, 7.28, 7.34, 7.65, 8.51, 10.52, 14.92 | 34.6 % |
| sg13g2_dllrq_1 | RESET_B | (D * GATE_N * !Q) | !Q & GATE_N & D | 0.19, 0.16, 0.15, 0.14, 0.14, 0.13, 0.12 | 0.01, 0.00, 0.00, 0.00, 0.00, 0.00, 0.01 | 98.9 % |
| sg13g2_dllrq_1 | RESET_B | (!D * GATE_N * !Q) | !Q & GATE_N & !D | 0.07, 0.03, 0.03, 0.02, 0.02, 0.01, 0.00 | 0.01, 0.00, 0.00, 0.00, -0.00, 0.00, 0.01 | 95.2 % |
