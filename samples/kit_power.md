# Power against the shipped typ tables

Cells at typ: sg13g2_dfrbp_1. The shipped tables book a two-output cell's whole clock or reset event on each output pin, with both outputs at the index load, and grow by half the other output's C V^2 on each edge. Ours book the event once, on the first output, with the other at 1 fF. Like for like, this check runs each table row again with every output at the index load, books the whole event on each pin and adds half the other output's C V^2 to each edge.

| comparison | points | median error | limit |
| --- | --- | --- | --- |
| output power, like for like | 294 | 6.8 % | 35 % |
| output power, the written tables as they stand | 294 | 94.3 % | none |
| hidden power | 0 | not built yet (signoff/pending) | 35 % |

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
