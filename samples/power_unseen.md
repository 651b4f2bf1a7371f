# Power at unseen points

Each point is a separate deck whose supply charge `.measure integ` integrates, less the leakage of the state a window ends in (from the check's own holds) and the charge of every rising load. The bound is 5 % of the measured energy or 0.5 fJ, whichever is larger; leakage is held to 5 %.

An output point is the whole event, with that output at the load and any other at the smallest load, against the sum of the written tables of every output that switched (the others at the smallest load) and the related pin's hidden group that the levels before its edge select, which holds the energy of the event's reference state. A side state that clears a pending reload is held to its event less that reload. A side state meets the group whose when its levels select; a group without when, the steady side state only. A hidden group holds its own edge, or for an edge booked on an output, impossible or caused elsewhere the edge of its reference state, plus any extra booked on it: a caused reload (the caused edge less its reference) or a side state's extra (its event less the steady one at the smallest load). The column 'related' names what each written figure adds up.

hidden CLK fall: 216 points, worst 0.18 of the bound

      0.00 to 0.25 | ######################################## 216
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden CLK rise: 216 points, worst 0.22 of the bound

      0.00 to 0.25 | ######################################## 216
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden D fall: 336 points, worst 0.14 of the bound

      0.00 to 0.25 | ######################################## 336
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden D rise: 336 points, worst 0.16 of the bound

      0.00 to 0.25 | ######################################## 336
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE fall: 168 points, worst 0.24 of the bound

      0.00 to 0.25 | ######################################## 168
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE rise: 168 points, worst 0.20 of the bound

      0.00 to 0.25 | ######################################## 168
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE_N fall: 144 points, worst 0.21 of the bound

      0.00 to 0.25 | ######################################## 144
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE_N rise: 144 points, worst 0.20 of the bound

      0.00 to 0.25 | ######################################## 144
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden RESET_B fall: 240 points, worst 0.14 of the bound

      0.00 to 0.25 | ######################################## 240
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden RESET_B rise: 240 points, worst 0.12 of the bound

      0.00 to 0.25 | ######################################## 240
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

leakage: 136 points, worst 0.58 of the bound

      0.00 to 0.25 | ######################################## 135
      0.25 to 0.50 |  0
      0.50 to 0.75 |  1
      0.75 to 1.00 |  0
    past the bound |  0

output fall power: 1728 points, worst 0.33 of the bound

      0.00 to 0.25 | ######################################## 1722
      0.25 to 0.50 |  6
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

output rise power: 1512 points, worst 0.34 of the bound

      0.00 to 0.25 | ######################################## 1507
      0.25 to 0.50 |  5
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

| cell | corner | class | pin | related | slew (ps) | load (fF) | Liberty (fJ) | measured (fJ) | share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dlhq_1 | mission_low | leakage | GATE & !D | - | 0.0 | 0.00 | 191116.0000 | 185761.5916 | 0.58 |
| sg13g2_lgcp_1 | hot | output rise power | GCLK | GCLK rise at the load + CLK 'GATE & !GCLK' | 899.6 | 4.84 | 19.8352 | 19.5052 | 0.34 |
| sg13g2_dllrq_1 | hot | output fall power | Q '!GATE_N & !RESET_B' | Q fall at the load + RESET_B 'Q' | 1779.6 | 4.84 | 21.7240 | 21.3700 | 0.33 |
| sg13g2_lgcp_1 | hot | output rise power | GCLK | GCLK rise at the load + CLK 'GATE & !GCLK' | 1779.6 | 4.84 | 31.9031 | 31.4027 | 0.32 |
| sg13g2_dllrq_1 | hot | output fall power | Q 'GATE_N & !RESET_B' | Q fall at the load + RESET_B 'Q' | 1779.6 | 4.84 | 26.7811 | 26.3687 | 0.31 |
| sg13g2_dllrq_1 | hot | output fall power | Q '!GATE_N & !RESET_B' | Q fall at the load + RESET_B 'Q' | 899.6 | 4.84 | 15.0631 | 14.8330 | 0.31 |
| sg13g2_lgcp_1 | typ | output rise power | GCLK | GCLK rise at the load + CLK 'GATE & !GCLK' | 1779.6 | 4.84 | 18.7457 | 18.4630 | 0.31 |
| sg13g2_dllrq_1 | hot | output fall power | Q 'GATE_N & !RESET_B' | Q fall at the load + RESET_B 'Q' | 899.6 | 4.84 | 21.3902 | 21.0877 | 0.29 |
| sg13g2_lgcp_1 | typ | output rise power | GCLK | GCLK rise at the load + CLK 'GATE & !GCLK' | 899.6 | 4.84 | 13.5598 | 13.3776 | 0.27 |
| sg13g2_lgcp_1 | cold | output rise power | GCLK | GCLK rise at the load + CLK 'GATE & !GCLK' | 1779.6 | 4.84 | 13.3191 | 13.1429 | 0.27 |
| sg13g2_lgcp_1 | hot | output fall power | GCLK | GCLK fall at the load + CLK 'GCLK' | 1779.6 | 4.84 | 40.0648 | 39.5479 | 0.26 |
| sg13g2_lgcp_1 | hot | output fall power | GCLK | GCLK fall at the load + CLK 'GCLK' | 899.6 | 4.84 | 27.6398 | 27.2896 | 0.26 |
| sg13g2_lgcp_1 | hot | output rise power | GCLK | GCLK rise at the load + CLK 'GATE & !GCLK' | 459.4 | 4.84 | 14.2372 | 14.0615 | 0.25 |
| sg13g2_lgcp_1 | hot | hidden GATE fall | GATE 'CLK & GCLK' | 'CLK & GCLK' + CLK_GCLK in '!GATE' | 1779.6 | 0.00 | 12.0927 | 12.2384 | 0.24 |
| sg13g2_lgcp_1 | hot | hidden GATE fall | GATE 'CLK & !GCLK' | 'CLK & !GCLK' + less CLK fall in 'GATE & !GCLK' less '!GATE & !GCLK' | 1779.6 | 0.00 | -8.4205 | -8.3062 | 0.23 |
| sg13g2_dfrbp_1 | hot | hidden CLK rise | CLK 'D & RESET_B & !Q' | 'D & RESET_B & Q' | 42.4 | 0.00 | 7.6037 | 7.4912 | 0.22 |
| sg13g2_dfrbp_1 | hot | hidden CLK rise | CLK 'D & RESET_B & Q' | 'D & RESET_B & Q' | 42.4 | 0.00 | 7.6037 | 7.4912 | 0.22 |
| sg13g2_lgcp_1 | hot | output rise power | GCLK | GCLK rise at the load + CLK 'GATE & !GCLK' | 42.4 | 30.21 | 11.4990 | 11.3713 | 0.22 |
| sg13g2_lgcp_1 | typ | output fall power | GCLK | GCLK fall at the load + CLK 'GCLK' | 1779.6 | 4.84 | 26.7764 | 26.4859 | 0.22 |
| sg13g2_dlhq_1 | hot | hidden GATE fall | GATE '!D & !Q' | '!D & !Q' | 42.4 | 0.00 | 9.3687 | 9.2600 | 0.22 |
