# Power at unseen points

Each point is a separate deck whose supply charge `.measure integ` integrates, less the leakage of the state a window ends in (from the check's own holds) and the charge of every rising load. The bound is 5 % of the measured energy or 0.5 fJ, whichever is larger; leakage is held to 5 %.

leakage: 18 points, worst 0.00 of the bound

      0.00 to 0.25 | ######################################## 18
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

output fall power: 144 points, worst 0.10 of the bound

      0.00 to 0.25 | ######################################## 144
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

output rise power: 144 points, worst 0.10 of the bound

      0.00 to 0.25 | ######################################## 144
      0.25 to 0.50 |  0
      0.50 to 0.75 |  0
      0.75 to 1.00 |  0
    past the bound |  0

| cell | class | pin | related | slew (ps) | load (fF) | Liberty (fJ) | measured (fJ) | share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 232.38 | 8.0446 | 7.9938 | 0.10 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 139.43 | 8.0344 | 7.9843 | 0.10 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 30.21 | 7.9636 | 7.9139 | 0.10 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 83.66 | 8.0203 | 7.9710 | 0.10 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 129.6 | 4.84 | 7.3386 | 7.3874 | 0.10 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 42.4 | 50.27 | 7.9984 | 7.9498 | 0.10 |
| sg13g2_dfrbp_1 | output fall power | Q | CLK | 129.6 | 4.84 | 25.6932 | 25.8175 | 0.10 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 4.84 | 7.9814 | 7.9333 | 0.10 |
| sg13g2_dfrbp_1 | output rise power | Q | CLK | 42.4 | 30.21 | 25.6197 | 25.4986 | 0.10 |
| sg13g2_dfrbp_1 | output fall power | Q_N | CLK | 42.4 | 4.84 | 0.0701 | 0.1175 | 0.09 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 50.27 | 8.1600 | 8.1133 | 0.09 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 83.66 | 8.2176 | 8.1712 | 0.09 |
| sg13g2_dfrbp_1 | output rise power | Q | CLK | 1779.6 | 30.21 | 31.0252 | 30.8819 | 0.09 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 30.21 | 8.1033 | 8.0572 | 0.09 |
| sg13g2_dfrbp_1 | output rise power | Q_N | CLK | 899.6 | 4.84 | 0.0566 | 0.1023 | 0.09 |
| sg13g2_dfrbp_1 | output rise power | Q_N | CLK | 239.4 | 4.84 | 0.0595 | 0.1046 | 0.09 |
| sg13g2_dfrbp_1 | output fall power | Q | CLK | 239.4 | 4.84 | 25.9223 | 26.0394 | 0.09 |
| sg13g2_dfrbp_1 | output rise power | Q_N | CLK | 129.6 | 4.84 | 0.0606 | 0.1052 | 0.09 |
| sg13g2_lgcp_1 | output rise power | GCLK | CLK | 1779.6 | 139.43 | 8.2688 | 8.2244 | 0.09 |
| sg13g2_dfrbp_1 | output rise power | Q | CLK | 42.4 | 139.43 | 25.7820 | 25.6681 | 0.09 |
