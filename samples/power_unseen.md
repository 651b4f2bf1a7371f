# Power at unseen points

Each point is a separate deck whose supply charge `.measure integ` integrates, less the leakage of the state a window ends in (from the check's own holds) and the charge of every rising load. The bound is 5 % of the measured energy or 0.5 fJ, whichever is larger; leakage is held to 5 %.

hidden CLK fall: 12 points, worst 0.12 of the bound

      0.00 to 0.25 | ######################################## 12
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden CLK rise: 6 points, worst 0.07 of the bound

      0.00 to 0.25 | ######################################## 6
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE fall: 18 points, worst 0.07 of the bound

      0.00 to 0.25 | ######################################## 18
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

hidden GATE rise: 18 points, worst 0.06 of the bound

      0.00 to 0.25 | ######################################## 18
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

leakage: 30 points, worst 0.00 of the bound

      0.00 to 0.25 | ######################################## 30
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

output fall power: 252 points, worst 0.17 of the bound

      0.00 to 0.25 | ######################################## 252
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

output rise power: 252 points, worst 0.31 of the bound

      0.00 to 0.25 | ######################################## 250
      0.25 to 0.50 |  2
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

| cell | class | pin | related | slew (ps) | load (fF) | Liberty (fJ) | measured (fJ) | share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 4.84 | 18.7457 | 18.4630 | 0.31 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 4.84 | 13.5598 | 13.3776 | 0.27 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 30.21 | 11.3688 | 11.2579 | 0.20 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 50.27 | 11.4282 | 11.3259 | 0.18 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 83.66 | 11.4672 | 11.3681 | 0.17 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 232.38 | 11.5111 | 11.4125 | 0.17 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 139.43 | 11.4931 | 11.3951 | 0.17 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 30.21 | 13.6213 | 13.5052 | 0.17 |
| sg13g2_dlhq_1 | output fall power | Q | GATE | 129.6 | 4.84 | 18.0179 | 18.1716 | 0.17 |
| sg13g2_dlhq_1 | output fall power | Q | D | 129.6 | 4.84 | 19.0879 | 19.2504 | 0.17 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 50.27 | 13.6994 | 13.5861 | 0.17 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 83.66 | 13.7799 | 13.6698 | 0.16 |
| sg13g2_dlhq_1 | output fall power | Q | D | 239.4 | 4.84 | 19.2204 | 19.3755 | 0.16 |
| sg13g2_dlhq_1 | output fall power | Q | GATE | 239.4 | 4.84 | 18.1839 | 18.3287 | 0.16 |
| sg13g2_lgcp_1 | output fall power | GCLK | CLK | 1779.6 | 4.84 | 37.1987 | 36.9111 | 0.16 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 139.43 | 13.8517 | 13.7460 | 0.15 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 899.6 | 232.38 | 13.9108 | 13.8066 | 0.15 |
| sg13g2_dlhq_1 | output fall power | Q | GATE | 459.4 | 4.84 | 18.7223 | 18.8611 | 0.15 |
| sg13g2_dlhq_1 | output fall power | Q | D | 459.4 | 4.84 | 19.6501 | 19.7948 | 0.15 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 30.21 | 18.5536 | 18.4323 | 0.13 |
