# Power at unseen points

Each point is a separate deck whose supply charge `.measure integ` integrates, less the leakage of the state a window ends in (from the check's own holds) and the charge of every rising load. The bound is 5 % of the measured energy or 0.5 fJ, whichever is larger; leakage is held to 5 %.

hidden CLK fall: 96 points, worst 0.18 of the bound

      0.00 to 0.25 | ######################################## 96
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden CLK rise: 60 points, worst 0.22 of the bound

      0.00 to 0.25 | ######################################## 60
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden D fall: 72 points, worst 0.11 of the bound

      0.00 to 0.25 | ######################################## 72
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden D rise: 72 points, worst 0.09 of the bound

      0.00 to 0.25 | ######################################## 72
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE fall: 36 points, worst 0.07 of the bound

      0.00 to 0.25 | ######################################## 36
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE rise: 36 points, worst 0.08 of the bound

      0.00 to 0.25 | ######################################## 36
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden RESET_B fall: 48 points, worst 0.11 of the bound

      0.00 to 0.25 | ######################################## 48
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden RESET_B rise: 48 points, worst 0.11 of the bound

      0.00 to 0.25 | ######################################## 48
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

leakage: 36 points, worst 0.00 of the bound

      0.00 to 0.25 | ######################################## 36
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

output fall power: 288 points, worst 0.45 of the bound

      0.00 to 0.25 | ######################################## 285
      0.25 to 0.50 |  3
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

output rise power: 288 points, worst 0.34 of the bound

      0.00 to 0.25 | ######################################## 286
      0.25 to 0.50 |  2
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

| cell | class | pin | related | slew (ps) | load (fF) | Liberty (fJ) | measured (fJ) | share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 1779.6 | 4.84 | -0.0808 | -0.3057 | 0.45 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 4.84 | 19.8352 | 19.5052 | 0.34 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 899.6 | 4.84 | -0.0423 | -0.2072 | 0.33 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 4.84 | 31.9031 | 31.4027 | 0.32 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 459.4 | 4.84 | -0.0219 | -0.1566 | 0.27 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 459.4 | 4.84 | 14.2373 | 14.0615 | 0.25 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 239.4 | 4.84 | -0.0118 | -0.1299 | 0.24 |
| sg13g2_dfrbp_1 | output rise power | Q_N | RESET_B | 1779.6 | 4.84 | -0.0249 | -0.1411 | 0.23 |
| sg13g2_dfrbp_1 | hidden CLK rise | CLK 'D & RESET_B & Q' | D & RESET_B & Q | 42.4 | 0.00 | 7.6037 | 7.4913 | 0.22 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 129.6 | 4.84 | -0.0067 | -0.1188 | 0.22 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 30.21 | 11.4987 | 11.3713 | 0.22 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 50.27 | 11.5589 | 11.4396 | 0.21 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 42.4 | 4.84 | -0.0028 | -0.1054 | 0.21 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 83.66 | 11.6001 | 11.4833 | 0.20 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 139.43 | 11.6284 | 11.5125 | 0.20 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 232.38 | 11.6483 | 11.5327 | 0.20 |
| sg13g2_dfrbp_1 | hidden CLK rise | CLK 'D & !RESET_B' | D & !RESET_B | 42.4 | 0.00 | 7.6532 | 7.5585 | 0.19 |
| sg13g2_dfrbp_1 | hidden CLK rise | CLK '!D & RESET_B & !Q' | !D & RESET_B & !Q | 42.4 | 0.00 | 7.6104 | 7.5158 | 0.19 |
| sg13g2_dfrbp_1 | output rise power | Q_N | RESET_B | 899.6 | 4.84 | -0.0043 | -0.0989 | 0.19 |
| sg13g2_dfrbp_1 | hidden CLK rise | CLK '!D & !RESET_B' | !D & !RESET_B | 42.4 | 0.00 | 7.6305 | 7.5372 | 0.19 |
