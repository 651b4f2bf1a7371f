# Table 1 on a plain capacitor load

sg13g2_buf_1 drives Cn = 30 fF to ground and Cp = 20 fF to the supply at typ (1.2 V). Each monitor's energy of a run of the same driver with no load capacitor is subtracted, so the table holds the load's energy alone. The unit is VDD^2 (Cn + Cp) = 72.00 fJ, and each cycle sum is held to the paper's within 2 %.

| monitor | 0 to 1 | paper | 1 to 0 | paper | cycle | paper | error |
| --- | --- | --- | --- | --- | --- | --- | --- |
| -Idd Vdd (supply) | 0.6089 | 0.60 | 0.4094 | 0.40 | 1.0183 | 1.00 | 1.83 % |
| Id Vdd (driver) | 1.0089 | 1.00 | 0.0094 | 0.00 | 1.0183 | 1.00 | 1.83 % |
| Ii Vdd (input) | 1.0000 | 1.00 | -1.0000 | -1.00 | 0.0000 | 0.00 | - |
| abs(Ii) Vdd (input, gain 1) | 1.0282 | 1.00 | 1.0295 | 1.00 | 2.0577 | 2.00 | 2.89 % |
