* Table 1 of the weighted-power paper: {{ driver }} into Cn {{ cn }} and Cp {{ cp }}, corner {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}

* SUPPLY: the driver and the Cp side of the load share it
Vdd vdd 0 {{ corner.vdd }}
Vdriver vdd vdd_driver 0

* DRIVER
Vsource source 0 pwl({{ source }})
Xdriver out source vdd_driver 0 {{ driver }}
Vinput out load 0

* LOAD
Cn load 0 {{ cn }}
Cp load vdd {{ cp }}

* MONITORS, 1 V per fC
Bsupply 0 q_supply I=i(Vdd)*(-1)
Cq_supply q_supply 0 1f
Bdriver 0 q_driver I=i(Vdriver)
Cq_driver q_driver 0 1f
Binput 0 q_input I=i(Vinput)
Cq_input q_input 0 1f
Babsolute 0 q_absolute I=abs(i(Vinput))
Cq_absolute q_absolute 0 1f
.ic v(q_supply)=0 v(q_driver)=0 v(q_input)=0 v(q_absolute)=0

.save time v(load) v(q_supply) v(q_driver) v(q_input) v(q_absolute)
.end
