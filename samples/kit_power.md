# Power against the shipped typ tables

Cells at typ: sg13g2_dfrbp_1, sg13g2_lgcp_1. The shipped tables book a two-output cell's whole clock or reset event on each output pin, with both outputs at the index load, and grow by half the other output's C V^2 on each edge. Ours book the event once, on the first output, with the other at 1 fF. Like for like, this check runs each table row again with every output at the index load, books the whole event on each pin and adds half the other output's C V^2 to each edge.

| comparison | points | median error | limit |
| --- | --- | --- | --- |
| output power, like for like | 392 | 9.9 % | 35 % |
| output power, the written tables as they stand | 392 | 94.3 % | none |
| hidden power, written | 0 | none written at typ | 35 % |
| hidden power of sg13g2_dfrbp_1, left out | - | 43.2 % | 35 % |
| hidden power of sg13g2_lgcp_1, left out | - | 52.8 % | 35 % |

Hidden power pairs each shipped group that has a when string with every one of ours on the same pin and edge whose when string selects a common state of the cell. Shipped groups without when and scalar tables are not compared (12 tables); nor are our zero tables, whose edge moves an output and is booked on that output's table. A cell whose hidden power misses the limit is left out of the library (config/left_out.toml) and listed in signoff/pending; its error is measured from its results.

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
| sg13g2_lgcp_1 | GCLK | CLK | fall | 0 | 422.7 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 1 | 26.2 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 1 | 421.0 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 2 | 26.1 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 2 | 417.0 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 3 | 29.9 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 3 | 409.2 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 4 | 39.3 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 4 | 377.7 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 5 | 55.0 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 5 | 326.4 % |
| sg13g2_lgcp_1 | GCLK | CLK | rise | 6 | 76.3 % |
| sg13g2_lgcp_1 | GCLK | CLK | fall | 6 | 267.3 % |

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
