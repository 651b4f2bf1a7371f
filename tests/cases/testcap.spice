.subckt testcap Y A VDD VSS
C1 A VSS 10f
R1 Y VSS 1meg
.ends testcap
