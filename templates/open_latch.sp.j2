* open latch: sg13g2_dlhq_1 with GATE high and D toggling behind a bare sg13g2_buf_2, corner {{ corner.name }}, {{ load }} F on q
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}

* SUPPLIES: the latch's own, measured, and the driver's with the tie of GATE
Vdd vdd 0 {{ corner.vdd }}
Vcell vdd vdd_cell 0
Vdrv vdd_drv 0 {{ corner.vdd }}

* D behind its driver
Vs_d s_d 0 pwl({{ points }})
Xb_d d s_d vdd_drv 0 sg13g2_buf_2

* LATCH, GATE tied high, and its load
Xlat {{ nodes | join(' ') }} sg13g2_dlhq_1
Cq q 0 {{ load }}

.measure tran charge integ i(Vcell) from={{ start }} to={{ stop }}
.save time v(d) v(q) i(Vcell)
.end
