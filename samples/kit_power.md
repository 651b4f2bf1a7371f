# Power against the shipped typ tables

Cells at typ: sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_dlhq_1, sg13g2_dllrq_1. The shipped tables book a two-output cell's whole clock or reset event on each output pin, with both outputs at the index load, and grow by half the other output's C V^2 on each edge. Ours book the event once, on the first output, with the other at 1 fF. Like for like, this check runs each table row of a cell with more outputs again with every output at the index load, books the whole event on each pin and adds half the other output's C V^2 to each edge; a cell with one output is compared as written.

| comparison | points | median error | limit |
| --- | --- | --- | --- |
| output power, like for like | 588 | 24.4 % | 35 % |
| output power, the written tables as they stand | 588 | 65.3 % | none |
| hidden power, written | 0 | none written at typ | 35 % |
| hidden power of sg13g2_dfrbp_1, left out | - | 43.2 % | 35 % |
| hidden power of sg13g2_dlhq_1, left out | - | 36.9 % | 35 % |
| hidden power of sg13g2_dllrq_1, left out | - | 41.2 % | 35 % |
| hidden power of sg13g2_lgcp_1, left out | - | 52.8 % | 35 % |

Hidden power pairs each shipped group that has a when string with every one of ours on the same pin and edge whose when string selects a common state of the cell. Shipped groups without when and scalar tables are not compared (23 tables); nor are our zero tables, whose edge moves an output and is booked on that output's table. A cell whose hidden power misses the limit is left out of the library (config/left_out.toml) and listed in signoff/pending; where the plan measures it, its error is measured from its results.

Each cell alone, for reading; the gate is the median over all written tables above, and a part that the library leaves out is measured from its results.

| cell | output power points | median | hidden power points | median |
| --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | 294 | 6.8 % | 210 | 43.2 % (left out) |
| sg13g2_lgcp_1 | 98 | 165.3 % | 14 | 52.8 % (left out) |
| sg13g2_dlhq_1 | 196 | 35.5 % | 42 | 36.9 % (left out) |
| sg13g2_dllrq_1 | 245 | 256.7 % (left out) | 105 | 41.2 % (left out) |

| cell | pin | related | edge | row | median error |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | Q | CLK | rise | 0 | 5.0 % |
| sg13g2_dfrbp_1 | Q_N | CLK | fall | 0 | 4.7 % |
| sg13g2_dfrbp_1 | Q | CLK | fall | 0 | 4.7 % |
| sg13g2_dfrbp_1 | Q_N | CLK | rise | 0 | 5.2 % |
| sg13g2_dfrbp_1 | Q | CLK | rise | 1 | 5.2 % |
| sg13g2_dfrbp_1 | Q_N | CLK | fall | 1 | 4.9 % |
| sg13g2_dfrbp_1 | Q | CLK | fall | 1 | 4.8 % |
| sg13g2_dfrbp_1 | Q_N | CLK | rise | 1 | 5.2 % |
| sg13g2_dfrbp_1 | Q | CLK | rise | 2 | 5.2 % |
| sg13g2_dfrbp_1 | Q_N | CLK | fall | 2 | 5.1 % |
| sg13g2_dfrbp_1 | Q | CLK | fall | 2 | 5.0 % |
| sg13g2_dfrbp_1 | Q_N | CLK | rise | 2 | 5.2 % |
| sg13g2_dfrbp_1 | Q | CLK | rise | 3 | 4.9 % |
| sg13g2_dfrbp_1 | Q_N | CLK | fall | 3 | 4.6 % |
| sg13g2_dfrbp_1 | Q | CLK | fall | 3 | 4.6 % |
| sg13g2_dfrbp_1 | Q_N | CLK | rise | 3 | 5.0 % |
| sg13g2_dfrbp_1 | Q | CLK | rise | 4 | 5.0 % |
| sg13g2_dfrbp_1 | Q_N | CLK | fall | 4 | 4.9 % |
| sg13g2_dfrbp_1 | Q | CLK | fall | 4 | 4.9 % |
| sg13g2_dfrbp_1 | Q_N | CLK | rise | 4 | 5.0 % |
| sg13g2_dfrbp_1 | Q | CLK | rise | 5 | 4.7 % |
| sg13g2_dfrbp_1 | Q_N | CLK | fall | 5 | 4.6 % |
| sg13g2_dfrbp_1 | Q | CLK | fall | 5 | 4.6 % |
| sg13g2_dfrbp_1 | Q_N | CLK | rise | 5 | 4.7 % |
| sg13g2_dfrbp_1 | Q | CLK | rise | 6 | 4.2 % |
| sg13g2_dfrbp_1 | Q_N | CLK | fall | 6 | 4.1 % |
| sg13g2_dfrbp_1 | Q | CLK | fall | 6 | 4.0 % |
| sg13g2_dfrbp_1 | Q_N | CLK | rise | 6 | 4.2 % |
| sg13g2_dfrbp_1 | Q | RESET_B | fall | 0 | 20.7 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | rise | 0 | 20.1 % |
| sg13g2_dfrbp_1 | Q | RESET_B | fall | 1 | 20.2 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | rise | 1 | 19.6 % |
| sg13g2_dfrbp_1 | Q | RESET_B | fall | 2 | 19.8 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | rise | 2 | 19.1 % |
| sg13g2_dfrbp_1 | Q | RESET_B | fall | 3 | 19.9 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | rise | 3 | 19.2 % |
| sg13g2_dfrbp_1 | Q | RESET_B | fall | 4 | 19.9 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | rise | 4 | 19.6 % |
| sg13g2_dfrbp_1 | Q | RESET_B | fall | 5 | 21.2 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | rise | 5 | 20.9 % |
| sg13g2_dfrbp_1 | Q | RESET_B | fall | 6 | 24.7 % |
| sg13g2_dfrbp_1 | Q_N | RESET_B | rise | 6 | 24.0 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 0 | 28.6 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 0 | 422.8 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 1 | 26.2 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 1 | 421.0 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 2 | 26.1 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 2 | 417.0 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 3 | 29.9 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 3 | 409.1 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 4 | 39.3 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 4 | 377.7 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 5 | 55.0 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 5 | 326.5 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 6 | 76.3 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 6 | 267.3 % |
| sg13g2_dlhq_1 | Q | D | rise | 0 | 6.0 % |
| sg13g2_dlhq_1 | Q | D | fall | 0 | 26.4 % |
| sg13g2_dlhq_1 | Q | D | rise | 1 | 4.1 % |
| sg13g2_dlhq_1 | Q | D | fall | 1 | 24.9 % |
| sg13g2_dlhq_1 | Q | D | rise | 2 | 4.2 % |
| sg13g2_dlhq_1 | Q | D | fall | 2 | 25.5 % |
| sg13g2_dlhq_1 | Q | D | rise | 3 | 5.8 % |
| sg13g2_dlhq_1 | Q | D | fall | 3 | 27.9 % |
| sg13g2_dlhq_1 | Q | D | rise | 4 | 10.0 % |
| sg13g2_dlhq_1 | Q | D | fall | 4 | 32.1 % |
| sg13g2_dlhq_1 | Q | D | rise | 5 | 21.0 % |
| sg13g2_dlhq_1 | Q | D | fall | 5 | 42.5 % |
| sg13g2_dlhq_1 | Q | D | rise | 6 | 46.3 % |
| sg13g2_dlhq_1 | Q | D | fall | 6 | 67.6 % |
| sg13g2_dlhq_1 | Q | GATE | rise | 0 | 42.3 % |
| sg13g2_dlhq_1 | Q | GATE | fall | 0 | 34.9 % |
| sg13g2_dlhq_1 | Q | GATE | rise | 1 | 40.1 % |
| sg13g2_dlhq_1 | Q | GATE | fall | 1 | 32.7 % |
| sg13g2_dlhq_1 | Q | GATE | rise | 2 | 40.6 % |
| sg13g2_dlhq_1 | Q | GATE | fall | 2 | 32.3 % |
| sg13g2_dlhq_1 | Q | GATE | rise | 3 | 42.9 % |
| sg13g2_dlhq_1 | Q | GATE | fall | 3 | 34.0 % |
| sg13g2_dlhq_1 | Q | GATE | rise | 4 | 50.0 % |
| sg13g2_dlhq_1 | Q | GATE | fall | 4 | 39.5 % |
| sg13g2_dlhq_1 | Q | GATE | rise | 5 | 64.8 % |
| sg13g2_dlhq_1 | Q | GATE | fall | 5 | 52.5 % |
| sg13g2_dlhq_1 | Q | GATE | rise | 6 | 97.6 % |
| sg13g2_dlhq_1 | Q | GATE | fall | 6 | 82.9 % |
| sg13g2_dllrq_1 | Q | D | rise | 0 | 142.1 % |
| sg13g2_dllrq_1 | Q | D | fall | 0 | 404.8 % |
| sg13g2_dllrq_1 | Q | D | rise | 1 | 136.1 % |
| sg13g2_dllrq_1 | Q | D | fall | 1 | 3725.9 % |
| sg13g2_dllrq_1 | Q | D | rise | 2 | 133.6 % |
| sg13g2_dllrq_1 | Q | D | fall | 2 | 5114.4 % |
| sg13g2_dllrq_1 | Q | D | rise | 3 | 135.2 % |
| sg13g2_dllrq_1 | Q | D | fall | 3 | 6205.6 % |
| sg13g2_dllrq_1 | Q | D | rise | 4 | 151.4 % |
| sg13g2_dllrq_1 | Q | D | fall | 4 | 7404.3 % |
| sg13g2_dllrq_1 | Q | D | rise | 5 | 174.4 % |
| sg13g2_dllrq_1 | Q | D | fall | 5 | 9738.0 % |
| sg13g2_dllrq_1 | Q | D | rise | 6 | 230.7 % |
| sg13g2_dllrq_1 | Q | D | fall | 6 | 58648.1 % |
| sg13g2_dllrq_1 | Q | GATE_N | rise | 0 | 235.4 % |
| sg13g2_dllrq_1 | Q | GATE_N | fall | 0 | 290.5 % |
| sg13g2_dllrq_1 | Q | GATE_N | rise | 1 | 248.8 % |
| sg13g2_dllrq_1 | Q | GATE_N | fall | 1 | 319.9 % |
| sg13g2_dllrq_1 | Q | GATE_N | rise | 2 | 244.0 % |
| sg13g2_dllrq_1 | Q | GATE_N | fall | 2 | 318.7 % |
| sg13g2_dllrq_1 | Q | GATE_N | rise | 3 | 246.6 % |
| sg13g2_dllrq_1 | Q | GATE_N | fall | 3 | 321.9 % |
| sg13g2_dllrq_1 | Q | GATE_N | rise | 4 | 257.7 % |
| sg13g2_dllrq_1 | Q | GATE_N | fall | 4 | 334.1 % |
| sg13g2_dllrq_1 | Q | GATE_N | rise | 5 | 292.7 % |
| sg13g2_dllrq_1 | Q | GATE_N | fall | 5 | 369.0 % |
| sg13g2_dllrq_1 | Q | GATE_N | rise | 6 | 372.7 % |
| sg13g2_dllrq_1 | Q | GATE_N | fall | 6 | 461.5 % |
| sg13g2_dllrq_1 | Q | RESET_B | fall | 0 | 123.0 % |
| sg13g2_dllrq_1 | Q | RESET_B | fall | 1 | 122.3 % |
| sg13g2_dllrq_1 | Q | RESET_B | fall | 2 | 117.3 % |
| sg13g2_dllrq_1 | Q | RESET_B | fall | 3 | 108.8 % |
| sg13g2_dllrq_1 | Q | RESET_B | fall | 4 | 97.9 % |
| sg13g2_dllrq_1 | Q | RESET_B | fall | 5 | 77.0 % |
| sg13g2_dllrq_1 | Q | RESET_B | fall | 6 | 50.8 % |

| cell | pin | edge | shipped when | our when | median error | ours |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | rise | (D * RESET_B * Q * !Q_N) | D & RESET_B & Q | 30.4 % | left out |
| sg13g2_dfrbp_1 | CLK | fall | (D * RESET_B * Q * !Q_N) | D & RESET_B & Q | 39.8 % | left out |
| sg13g2_dfrbp_1 | CLK | fall | (D * RESET_B * !Q * Q_N) | D & RESET_B & !Q | 3.3 % | left out |
| sg13g2_dfrbp_1 | CLK | rise | (D * !RESET_B * !Q * Q_N) | D & !RESET_B | 33.7 % | left out |
| sg13g2_dfrbp_1 | CLK | fall | (D * !RESET_B * !Q * Q_N) | D & !RESET_B | 16.2 % | left out |
| sg13g2_dfrbp_1 | CLK | fall | (!D * RESET_B * Q * !Q_N) | !D & RESET_B & Q | 45.9 % | left out |
| sg13g2_dfrbp_1 | CLK | rise | (!D * RESET_B * !Q * Q_N) | !D & RESET_B & !Q | 29.1 % | left out |
| sg13g2_dfrbp_1 | CLK | fall | (!D * RESET_B * !Q * Q_N) | !D & RESET_B & !Q | 16.1 % | left out |
| sg13g2_dfrbp_1 | CLK | rise | (!D * !RESET_B * !Q * Q_N) | !D & !RESET_B | 33.9 % | left out |
| sg13g2_dfrbp_1 | CLK | fall | (!D * !RESET_B * !Q * Q_N) | !D & !RESET_B | 16.2 % | left out |
| sg13g2_dfrbp_1 | D | rise | CLK | CLK & RESET_B & Q | 77.3 % | left out |
| sg13g2_dfrbp_1 | D | rise | CLK | CLK & RESET_B & !Q | 77.1 % | left out |
| sg13g2_dfrbp_1 | D | rise | CLK | CLK & !RESET_B | 149.7 % | left out |
| sg13g2_dfrbp_1 | D | fall | CLK | CLK & RESET_B & Q | 131.3 % | left out |
| sg13g2_dfrbp_1 | D | fall | CLK | CLK & RESET_B & !Q | 130.5 % | left out |
| sg13g2_dfrbp_1 | D | fall | CLK | CLK & !RESET_B | 13.6 % | left out |
| sg13g2_dfrbp_1 | D | rise | (!CLK * RESET_B) | !CLK & RESET_B & Q | 33.0 % | left out |
| sg13g2_dfrbp_1 | D | rise | (!CLK * RESET_B) | !CLK & RESET_B & !Q | 32.4 % | left out |
| sg13g2_dfrbp_1 | D | fall | (!CLK * RESET_B) | !CLK & RESET_B & Q | 18.5 % | left out |
| sg13g2_dfrbp_1 | D | fall | (!CLK * RESET_B) | !CLK & RESET_B & !Q | 16.7 % | left out |
| sg13g2_dfrbp_1 | D | rise | (!CLK * !RESET_B) | !CLK & !RESET_B | 3034.1 % | left out |
| sg13g2_dfrbp_1 | D | fall | (!CLK * !RESET_B) | !CLK & !RESET_B | 357.4 % | left out |
| sg13g2_dfrbp_1 | RESET_B | rise | (CLK * D * !Q * Q_N) | !Q & CLK & D | 135.8 % | left out |
| sg13g2_dfrbp_1 | RESET_B | fall | (CLK * D * !Q * Q_N) | !Q & CLK & D | 80.9 % | left out |
| sg13g2_dfrbp_1 | RESET_B | rise | (CLK * !D * !Q * Q_N) | !Q & CLK & !D | 317.5 % | left out |
| sg13g2_dfrbp_1 | RESET_B | fall | (CLK * !D * !Q * Q_N) | !Q & CLK & !D | 384.0 % | left out |
| sg13g2_dfrbp_1 | RESET_B | rise | (!CLK * D * !Q * Q_N) | !Q & !CLK & D | 53.7 % | left out |
| sg13g2_dfrbp_1 | RESET_B | fall | (!CLK * D * !Q * Q_N) | !Q & !CLK & D | 50.5 % | left out |
| sg13g2_dfrbp_1 | RESET_B | rise | (!CLK * !D * !Q * Q_N) | !Q & !CLK & !D | 300.6 % | left out |
| sg13g2_dfrbp_1 | RESET_B | fall | (!CLK * !D * !Q * Q_N) | !Q & !CLK & !D | 359.0 % | left out |
| sg13g2_lgcp_1 | GATE | rise | !CLK | !CLK | 60.5 % | left out |
| sg13g2_lgcp_1 | GATE | fall | !CLK | !CLK | 50.1 % | left out |
| sg13g2_dlhq_1 | D | rise | (!GATE * Q) | !GATE & Q | 65.4 % | left out |
| sg13g2_dlhq_1 | D | fall | (!GATE * Q) | !GATE & Q | 43.8 % | left out |
| sg13g2_dlhq_1 | D | rise | (!GATE * !Q) | !GATE & !Q | 56.3 % | left out |
| sg13g2_dlhq_1 | D | fall | (!GATE * !Q) | !GATE & !Q | 34.8 % | left out |
| sg13g2_dlhq_1 | GATE | rise | (!D * !Q) | !D & !Q | 33.1 % | left out |
| sg13g2_dlhq_1 | GATE | fall | (!D * !Q) | !D & !Q | 36.8 % | left out |
| sg13g2_dllrq_1 | D | rise | (GATE_N * RESET_B * Q) | GATE_N & RESET_B & Q | 62.5 % | left out |
| sg13g2_dllrq_1 | D | fall | (GATE_N * RESET_B * Q) | GATE_N & RESET_B & Q | 31.4 % | left out |
| sg13g2_dllrq_1 | D | rise | !RESET_B | !RESET_B & GATE_N | 87.9 % | left out |
| sg13g2_dllrq_1 | D | rise | !RESET_B | !RESET_B & !GATE_N | 43.9 % | left out |
| sg13g2_dllrq_1 | D | fall | !RESET_B | !RESET_B & GATE_N | 69.2 % | left out |
| sg13g2_dllrq_1 | D | fall | !RESET_B | !RESET_B & !GATE_N | 31.8 % | left out |
| sg13g2_dllrq_1 | GATE_N | rise | (D * !RESET_B * !Q) | !RESET_B & D | 23.2 % | left out |
| sg13g2_dllrq_1 | GATE_N | fall | (D * !RESET_B * !Q) | !RESET_B & D | 11.3 % | left out |
| sg13g2_dllrq_1 | GATE_N | fall | (!D * RESET_B * !Q) | RESET_B & !D & !Q | 31.6 % | left out |
| sg13g2_dllrq_1 | GATE_N | rise | (!D * !RESET_B * !Q) | !RESET_B & !D | 39.5 % | left out |
| sg13g2_dllrq_1 | GATE_N | fall | (!D * !RESET_B * !Q) | !RESET_B & !D | 31.8 % | left out |
| sg13g2_dllrq_1 | RESET_B | rise | (D * GATE_N * !Q) | !Q & GATE_N & D | 1109.6 % | left out |
| sg13g2_dllrq_1 | RESET_B | fall | (D * GATE_N * !Q) | !Q & GATE_N & D | 2421.4 % | left out |
| sg13g2_dllrq_1 | RESET_B | rise | (!D * GATE_N * !Q) | !Q & GATE_N & !D | 2621.5 % | left out |
| sg13g2_dllrq_1 | RESET_B | fall | (!D * GATE_N * !Q) | !Q & GATE_N & !D | 4025.4 % | left out |
