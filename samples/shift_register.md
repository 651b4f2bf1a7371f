# Shift register power against ngspice

The 4-bit register of sg13g2_dfrbp_1 with asynchronous reset and an enable is mapped by Yosys onto our library (synth, clockgate onto sg13g2_lgcp_1, dfflibmap) and fed a data stream from a fixed seed at 0.25 and at 1 transition a cycle, its enable low for four cycles in one burst; the same with the enable low one cycle in four are listed misses (signoff/pending). Each design runs in ngspice for 64 clock cycles of 4 ns behind bare sg13g2_buf_2 port drivers, and the cells' own supply power is averaged over them. OpenSTA reads only our library of the corner, with the clocks' transitions and the other ports' slews measured at the cells' pins in that run, the same loads, and each non-clock input port's transitions a cycle and duty set with set_power_activity from the same stimulus; it propagates the rest. Beside it, the library's tables summed over the edges that ngspice showed at every cell pin, each at its own slew, load and state. The bound, 10 %, is on OpenSTA's total.

| corner | design | port activities (transitions a cycle, duty) | ngspice (uW) | OpenSTA internal, switching, leakage (uW) | OpenSTA total (uW) | error | tables over the events (uW) | error | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | shift register, 0.25 | d 0.25 0.516, en 0.0312 0.938, rst_n 0 1 | 38.9361 | 31.9639, 7.1695, 0.00262 | 39.1361 | 0.51 % | 39.1062 | 0.44 % | pass |
| typ | shift register, 1 | d 1 0.5, en 0.0312 0.938, rst_n 0 1 | 63.6117 | 48.5403, 12.8257, 0.00262 | 61.3686 | 3.53 % | 63.6076 | 0.01 % | pass |
| typ | shift register, 0.25, enable low one cycle in four | d 0.25 0.516, en 0.5 0.75, rst_n 0 1 | 33.8880 | 31.1198, 6.7875, 0.00263 | 37.9099 | 11.87 % | 33.9510 | 0.19 % | listed miss |
| typ | shift register, 1, enable low one cycle in four | d 1 0.5, en 0.5 0.75, rst_n 0 1 | 44.9661 | 46.5915, 11.8717, 0.00262 | 58.4658 | 30.02 % | 44.9518 | 0.03 % | listed miss |
| mission_low | shift register, 0.25 | d 0.25 0.516, en 0.0312 0.938, rst_n 0 1 | 26.7941 | 22.1241, 4.9143, 0.00143 | 27.0399 | 0.92 % | 26.8842 | 0.34 % | pass |
| mission_low | shift register, 1 | d 1 0.5, en 0.0312 0.938, rst_n 0 1 | 43.7129 | 33.4469, 8.8340, 0.00142 | 42.2823 | 3.27 % | 43.6812 | 0.07 % | pass |
| mission_low | shift register, 0.25, enable low one cycle in four | d 0.25 0.516, en 0.5 0.75, rst_n 0 1 | 23.3128 | 21.5256, 4.6536, 0.00143 | 26.1807 | 12.30 % | 23.3323 | 0.08 % | listed miss |
| mission_low | shift register, 1, enable low one cycle in four | d 1 0.5, en 0.5 0.75, rst_n 0 1 | 30.8997 | 32.0931, 8.1769, 0.00143 | 40.2715 | 30.33 % | 30.8711 | 0.09 % | listed miss |
| cold | shift register, 0.25 | d 0.25 0.516, en 0.0312 0.938, rst_n 0 1 | 38.9915 | 32.0345, 7.1951, 0.00066 | 39.2302 | 0.61 % | 39.1633 | 0.44 % | pass |
| cold | shift register, 1 | d 1 0.5, en 0.0312 0.938, rst_n 0 1 | 63.4805 | 48.4909, 12.8544, 0.00066 | 61.3459 | 3.36 % | 63.5206 | 0.06 % | pass |
| cold | shift register, 0.25, enable low one cycle in four | d 0.25 0.516, en 0.5 0.75, rst_n 0 1 | 33.9176 | 31.1741, 6.8113, 0.00066 | 37.9860 | 11.99 % | 33.9816 | 0.19 % | listed miss |
| cold | shift register, 1, enable low one cycle in four | d 1 0.5, en 0.5 0.75, rst_n 0 1 | 44.9014 | 46.5324, 11.8983, 0.00066 | 58.4314 | 30.13 % | 44.9123 | 0.02 % | listed miss |
| hot | shift register, 0.25 | d 0.25 0.516, en 0.0312 0.938, rst_n 0 1 | 39.6436 | 32.3587, 7.1617, 0.10086 | 39.6213 | 0.06 % | 39.8088 | 0.42 % | pass |
| hot | shift register, 1 | d 1 0.5, en 0.0312 0.938, rst_n 0 1 | 65.2116 | 49.6160, 12.8169, 0.10051 | 62.5334 | 4.11 % | 65.0929 | 0.18 % | pass |
| hot | shift register, 0.25, enable low one cycle in four | d 0.25 0.516, en 0.5 0.75, rst_n 0 1 | 34.5427 | 31.5357, 6.7803, 0.10119 | 38.4172 | 11.22 % | 34.6004 | 0.17 % | listed miss |
| hot | shift register, 1, enable low one cycle in four | d 1 0.5, en 0.5 0.75, rst_n 0 1 | 46.0166 | 47.6445, 11.8636, 0.10086 | 59.6090 | 29.54 % | 45.9615 | 0.12 % | listed miss |

shift register, 0.25, enable low one cycle in four at typ: OpenSTA 11.87 % off ngspice, the tables over the events 0.19 %; the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or activity propagation.

shift register, 1, enable low one cycle in four at typ: OpenSTA 30.02 % off ngspice, the tables over the events 0.03 %; the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or activity propagation.

shift register, 0.25, enable low one cycle in four at mission_low: OpenSTA 12.30 % off ngspice, the tables over the events 0.08 %; the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or activity propagation.

shift register, 1, enable low one cycle in four at mission_low: OpenSTA 30.33 % off ngspice, the tables over the events 0.09 %; the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or activity propagation.

shift register, 0.25, enable low one cycle in four at cold: OpenSTA 11.99 % off ngspice, the tables over the events 0.19 %; the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or activity propagation.

shift register, 1, enable low one cycle in four at cold: OpenSTA 30.13 % off ngspice, the tables over the events 0.02 %; the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or activity propagation.

shift register, 0.25, enable low one cycle in four at hot: OpenSTA 11.22 % off ngspice, the tables over the events 0.17 %; the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or activity propagation.

shift register, 1, enable low one cycle in four at hot: OpenSTA 29.54 % off ngspice, the tables over the events 0.12 %; the tables summed over the events lie within the bound, so the miss is OpenSTA's weighting or activity propagation.
