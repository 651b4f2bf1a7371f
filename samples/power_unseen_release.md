# Power at unseen points

Each point is a separate deck whose supply charge `.measure integ` integrates, less the leakage of the state a window ends in (from the check's own holds) and the charge of every rising load. The bound is 5 % of the measured energy or 0.5 fJ, whichever is larger; leakage is held to 5 %.

hidden CLK fall: 144 points, worst 0.18 of the bound

      0.00 to 0.25 | ######################################## 144
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden CLK rise: 90 points, worst 0.22 of the bound

      0.00 to 0.25 | ######################################## 90
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden D fall: 216 points, worst 0.14 of the bound

      0.00 to 0.25 | ######################################## 216
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden D rise: 216 points, worst 0.16 of the bound

      0.00 to 0.25 | ######################################## 216
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE fall: 90 points, worst 0.22 of the bound

      0.00 to 0.25 | ######################################## 90
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE rise: 90 points, worst 0.20 of the bound

      0.00 to 0.25 | ######################################## 90
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE_N fall: 72 points, worst 0.21 of the bound

      0.00 to 0.25 | ######################################## 72
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE_N rise: 72 points, worst 0.20 of the bound

      0.00 to 0.25 | ######################################## 72
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden RESET_B fall: 126 points, worst 0.14 of the bound

      0.00 to 0.25 | ######################################## 126
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden RESET_B rise: 126 points, worst 0.11 of the bound

      0.00 to 0.25 | ######################################## 126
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

output fall power: 1296 points, worst 0.46 of the bound

      0.00 to 0.25 | ######################################## 1290
      0.25 to 0.50 |  6
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

output rise power: 1152 points, worst 0.34 of the bound

      0.00 to 0.25 | ######################################## 1147
      0.25 to 0.50 |  5
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

| cell | class | pin | related | slew (ps) | load (fF) | Liberty (fJ) | measured (fJ) | share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dlhq_1 | leakage | GATE & !D | - | 0.0 | 0.00 | 191116.0000 | 185761.5916 | 0.58 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 1779.6 | 4.84 | -0.0808 | -0.3106 | 0.46 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 4.84 | 19.8352 | 19.5052 | 0.34 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 899.6 | 4.84 | -0.0423 | -0.2084 | 0.33 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 4.84 | 31.9031 | 31.4027 | 0.32 |
| sg13g2_dllrq_1 | output fall power | Q | RESET_B | 1779.6 | 4.84 | 26.7811 | 26.3687 | 0.31 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 4.84 | 18.7457 | 18.4630 | 0.31 |
| sg13g2_dllrq_1 | output fall power | Q | RESET_B | 899.6 | 4.84 | 21.3903 | 21.0877 | 0.29 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 459.4 | 4.84 | -0.0219 | -0.1588 | 0.27 |
| sg13g2_dllrq_1 | output fall power | Q | RESET_B | 1779.6 | 4.84 | 20.7010 | 20.4218 | 0.27 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 4.84 | 13.5598 | 13.3776 | 0.27 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 4.84 | 13.3191 | 13.1429 | 0.27 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 459.4 | 4.84 | 14.2373 | 14.0615 | 0.25 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 239.4 | 4.84 | -0.0118 | -0.1329 | 0.24 |
| sg13g2_dfrbp_1 | output rise power | Q_N | RESET_B | 1779.6 | 4.84 | -0.0249 | -0.1406 | 0.23 |
| sg13g2_dfrbp_1 | hidden CLK rise | CLK 'D & RESET_B & Q' | D & RESET_B & Q | 42.4 | 0.00 | 7.6037 | 7.4912 | 0.22 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 30.21 | 11.4987 | 11.3713 | 0.22 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 129.6 | 4.84 | -0.0067 | -0.1181 | 0.22 |
| sg13g2_dlhq_1 | hidden GATE fall | GATE '!D & !Q' | !D & !Q | 42.4 | 0.00 | 9.3687 | 9.2600 | 0.22 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 30.21 | 11.3695 | 11.2506 | 0.21 |
