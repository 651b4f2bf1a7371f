.subckt testswitch Y A VDD VSS
Bup VDD Y I=(v(VDD)-v(Y))*1m/(1+exp((0.8-v(A,VSS))/0.02))
Bdown Y VSS I=(v(Y)-v(VSS))*1m/(1+exp((v(A,VSS)-0.4)/0.02))
.ends testswitch
