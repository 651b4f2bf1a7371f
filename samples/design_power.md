# Design power against ngspice

Each design runs in ngspice for 64 clock cycles of 4 ns behind bare sg13g2_buf_2 port drivers, and the cells' own supply power is averaged over them. OpenSTA reads only our library of the corner, with the clocks' transitions and the other ports' slews measured at the cells' pins in that run, the same loads, and each non-clock input port's transitions a cycle and duty set with set_power_activity from the same stimulus; it propagates the rest. Beside it, the library's tables summed over the edges that ngspice showed at every cell pin, each at its own slew, load and state. The bound, 10 %, is on OpenSTA's total.

| corner | design | port activities (transitions a cycle, duty) | ngspice (uW) | OpenSTA internal, switching, leakage (uW) | OpenSTA total (uW) | error | tables over the events (uW) | error | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | latch register, 0.25 | d 0.25 0.516 | 10.1555 | 9.4312, 0.5767, 0.00069 | 10.0087 | 1.45 % | 10.0908 | 0.64 % | pass |
| typ | latch register, 1 | d 1 0.5 | 18.2744 | 15.5349, 2.3069, 0.00069 | 17.8425 | 2.36 % | 18.0060 | 1.47 % | pass |
| typ | clock gate, enable steady | en 0 1 | 10.7678 | 7.2419, 3.6000, 0.00036 | 10.8422 | 0.69 % | 10.8422 | 0.69 % | pass |
| typ | clock gate, enable toggling every cycle | en 0.984 0.5 | 10.0517 | 7.6813, 2.6859, 0.00036 | 10.3676 | 3.14 % | 9.9932 | 0.58 % | pass |
| typ | clock gate, enable toggling every eight cycles | en 0.109 0.5 | 7.5795 | 5.7363, 1.8984, 0.00036 | 7.6351 | 0.73 % | 7.6486 | 0.91 % | pass |
| mission_low | latch register, 0.25 | d 0.25 0.516 | 7.0377 | 6.5517, 0.3990, 0.00038 | 6.9511 | 1.23 % | 7.0075 | 0.43 % | pass |
| mission_low | latch register, 1 | d 1 0.5 | 12.6090 | 10.7451, 1.5960, 0.00038 | 12.3414 | 2.12 % | 12.4547 | 1.22 % | pass |
| mission_low | latch register with a reset slave, 0.25 | d 0.25 0.516, rst_n 0 1 | 6.8669 | 6.5358, 0.3990, 0.00040 | 6.9352 | 0.99 % | 6.8742 | 0.11 % | pass |
| mission_low | latch register with a reset slave, 1 | d 1 0.5, rst_n 0 1 | 12.2782 | 10.7248, 1.5959, 0.00040 | 12.3211 | 0.35 % | 12.1185 | 1.30 % | pass |
| mission_low | clock gate, enable steady | en 0 1 | 7.4702 | 5.0168, 2.5000, 0.00019 | 7.5170 | 0.63 % | 7.5170 | 0.63 % | pass |
| mission_low | clock gate, enable toggling every cycle | en 0.984 0.5 | 6.9261 | 5.3044, 1.8652, 0.00020 | 7.1698 | 3.52 % | 6.8927 | 0.48 % | pass |
| mission_low | clock gate, enable toggling every eight cycles | en 0.109 0.5 | 5.2460 | 3.9759, 1.3184, 0.00020 | 5.2945 | 0.92 % | 5.3017 | 1.06 % | pass |
| cold | latch register, 0.25 | d 0.25 0.516 | 10.2085 | 9.4793, 0.5773, 0.00018 | 10.0568 | 1.49 % | 10.1427 | 0.64 % | pass |
| cold | latch register, 1 | d 1 0.5 | 18.3018 | 15.5724, 2.3093, 0.00018 | 17.8819 | 2.29 % | 18.0533 | 1.36 % | pass |
| cold | latch register with a reset slave, 0.25 | d 0.25 0.516, rst_n 0 1 | 9.9638 | 9.4602, 0.5773, 0.00019 | 10.0377 | 0.74 % | 9.9487 | 0.15 % | pass |
| cold | latch register with a reset slave, 1 | d 1 0.5, rst_n 0 1 | 17.7960 | 15.5479, 2.3093, 0.00019 | 17.8574 | 0.34 % | 17.5539 | 1.36 % | pass |
| cold | clock gate, enable steady | en 0 1 | 10.8227 | 7.2574, 3.6000, 0.00010 | 10.8575 | 0.32 % | 10.8575 | 0.32 % | pass |
| cold | clock gate, enable toggling every cycle | en 0.984 0.5 | 10.0508 | 7.6813, 2.6859, 0.00010 | 10.3674 | 3.15 % | 9.9804 | 0.70 % | pass |
| cold | clock gate, enable toggling every eight cycles | en 0.109 0.5 | 7.6080 | 5.7486, 1.8984, 0.00010 | 7.6471 | 0.51 % | 7.6590 | 0.67 % | pass |
| hot | latch register, 0.25 | d 0.25 0.516 | 10.2369 | 9.4935, 0.5766, 0.02638 | 10.0964 | 1.37 % | 10.1807 | 0.55 % | pass |
| hot | latch register, 1 | d 1 0.5 | 18.4875 | 15.7187, 2.3062, 0.02639 | 18.0513 | 2.36 % | 18.2140 | 1.48 % | pass |
| hot | latch register with a reset slave, 0.25 | d 0.25 0.516, rst_n 0 1 | 10.0047 | 9.4999, 0.5766, 0.02777 | 10.1042 | 0.99 % | 10.0090 | 0.04 % | pass |
| hot | latch register with a reset slave, 1 | d 1 0.5, rst_n 0 1 | 17.9730 | 15.7113, 2.3062, 0.02774 | 18.0452 | 0.40 % | 17.7028 | 1.50 % | pass |
| hot | clock gate, enable steady | en 0 1 | 10.8413 | 7.3147, 3.6000, 0.01386 | 10.9286 | 0.80 % | 10.9287 | 0.81 % | pass |
| hot | clock gate, enable toggling every cycle | en 0.984 0.5 | 10.1891 | 7.7900, 2.6859, 0.01355 | 10.4895 | 2.95 % | 10.1434 | 0.45 % | pass |
| hot | clock gate, enable toggling every eight cycles | en 0.109 0.5 | 7.6413 | 5.8010, 1.8984, 0.01355 | 7.7130 | 0.94 % | 7.7299 | 1.16 % | pass |

latch register with a reset slave, 0.25 at typ: not run, since the library holds sg13g2_dllrq_1 without output power (signoff/pending).

latch register with a reset slave, 1 at typ: not run, since the library holds sg13g2_dllrq_1 without output power (signoff/pending).
