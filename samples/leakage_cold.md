# Leakage at cold by a second method

At -55 C a state's leakage can fall toward the simulator's absolute current tolerance (1e-12 A by default), where the figure would be the solver's. Each state is held again in a deck of its own for 100 us, ten times the characterisation's hold, with abstol = 1e-15 A, and the power of every source averaged over the hold's last 20 ns. The characterisation's figure (its leakage job, whether or not the cell's library was written) must lie within 10 % of it.

| cell | state | characterisation (pW) | second method (pW) | difference | result |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | !CLK & !D & !RESET_B & !Q | 126.283 | 126.283 | 0.0 % | pass |
| sg13g2_dfrbp_1 | !CLK & D & !RESET_B & !Q | 123.604 | 122.355 | 1.0 % | pass |
| sg13g2_dfrbp_1 | CLK & !D & !RESET_B & !Q | 134.428 | 133.176 | 0.9 % | pass |
| sg13g2_dfrbp_1 | CLK & D & !RESET_B & !Q | 131.749 | 129.248 | 1.9 % | pass |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & Q | 136.898 | 133.802 | 2.3 % | pass |
| sg13g2_dfrbp_1 | !CLK & !D & RESET_B & !Q | 133.321 | 133.321 | 0.0 % | pass |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & Q | 139.088 | 137.839 | 0.9 % | pass |
| sg13g2_dfrbp_1 | !CLK & D & RESET_B & !Q | 140.458 | 138.788 | 1.2 % | pass |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & Q | 145.426 | 142.446 | 2.1 % | pass |
| sg13g2_dfrbp_1 | CLK & !D & RESET_B & !Q | 141.478 | 140.229 | 0.9 % | pass |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & Q | 148.051 | 145.070 | 2.1 % | pass |
| sg13g2_dfrbp_1 | CLK & D & RESET_B & !Q | 144.664 | 143.415 | 0.9 % | pass |
| sg13g2_lgcp_1 | !CLK & !GATE | 99.670 | 99.667 | 0.0 % | pass |
| sg13g2_lgcp_1 | !CLK & GATE | 98.380 | 92.373 | 6.5 % | pass |
| sg13g2_lgcp_1 | CLK & !GATE & !GCLK | 96.109 | 94.860 | 1.3 % | pass |
| sg13g2_lgcp_1 | CLK & !GATE & GCLK | 101.403 | 100.263 | 1.1 % | pass |
| sg13g2_lgcp_1 | CLK & GATE & !GCLK | 96.478 | 95.228 | 1.3 % | pass |
| sg13g2_lgcp_1 | CLK & GATE & GCLK | 101.284 | 100.144 | 1.1 % | pass |
| sg13g2_dlhq_1 | GATE & D | 93.722 | 89.742 | 4.4 % | pass |
| sg13g2_dlhq_1 | GATE & !D | 99.433 | 96.956 | 2.6 % | pass |
| sg13g2_dlhq_1 | !GATE & D & Q | 83.503 | 82.254 | 1.5 % | pass |
| sg13g2_dlhq_1 | !GATE & D & !Q | 87.495 | 87.495 | 0.0 % | pass |
| sg13g2_dlhq_1 | !GATE & !D & Q | 85.732 | 84.483 | 1.5 % | pass |
| sg13g2_dlhq_1 | !GATE & !D & !Q | 89.217 | 89.217 | 0.0 % | pass |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & !D | 96.507 | 96.508 | 0.0 % | pass |
| sg13g2_dllrq_1 | !RESET_B & GATE_N & D | 97.090 | 97.090 | 0.0 % | pass |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & !D | 104.231 | 101.753 | 2.4 % | pass |
| sg13g2_dllrq_1 | !RESET_B & !GATE_N & D | 94.265 | 90.275 | 4.4 % | pass |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & D | 108.076 | 104.376 | 3.5 % | pass |
| sg13g2_dllrq_1 | RESET_B & !GATE_N & !D | 106.998 | 104.520 | 2.4 % | pass |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & Q | 98.147 | 96.897 | 1.3 % | pass |
| sg13g2_dllrq_1 | RESET_B & GATE_N & D & !Q | 99.857 | 99.857 | 0.0 % | pass |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & Q | 97.957 | 96.708 | 1.3 % | pass |
| sg13g2_dllrq_1 | RESET_B & GATE_N & !D & !Q | 99.275 | 99.275 | 0.0 % | pass |
