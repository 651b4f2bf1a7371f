* {{ cell.name }} weighted switching experiment, corner {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}
.param vdd={{ corner.vdd }} sp={{ period }} lead={{ lead }} tr={{ source_ramp }}

* SUPPLIES: the cell's through its monitor; drivers and load inverters on their own
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vload vdd_load 0 {vdd}
Vp vdd vdd_cell 0

* DRIVERS, bare sg13g2 buffers
{% for pin in drivers %}Vsrc_{{ pin.name }} src_{{ pin.name }} 0 pwl({{ pin.pwl }})
Xdrv_{{ pin.name }} drv_{{ pin.name }} src_{{ pin.name }} vdd_drv 0 {{ pin.buffer }}
Vin_{{ pin.name }} drv_{{ pin.name }} {{ pin.name | lower }} 0
{% endfor %}
* LOADS, four sg13g2_inv_1 inputs on each output
{% for out in outputs %}{% for k in range(4) %}Xload{{ k }}_{{ out }} ld{{ k }}_{{ out | lower }} {{ out | lower }} vdd_load 0 sg13g2_inv_1
{% endfor %}{% endfor %}
* CELL
Xdut {{ ports | join(' ') }} {{ cell.name }}

* MONITORS, 1 V per fC: the weighted sum on qt_weighted (paper, section 4), and each term on its own node
Fp 0 qt_weighted Vp 1
Fs 0 qt_supply Vp 1
{% for pin in monitored %}Bw_{{ pin.name }} 0 qt_weighted I={{ pin.gain }}*abs(i(Vin_{{ pin.name }}))
Bh_{{ pin.name }} 0 qt_{{ pin.name | lower }} I=0.5*abs(i(Vin_{{ pin.name }}))
Cq_{{ pin.name }} qt_{{ pin.name | lower }} 0 1f
{% endfor %}Cq_weighted qt_weighted 0 1f
Cq_supply qt_supply 0 1f
.ic v(qt_weighted)=0 v(qt_supply)=0{% for pin in monitored %} v(qt_{{ pin.name | lower }})=0{% endfor %}

.save time v(qt_weighted) v(qt_supply){% for pin in monitored %} v(qt_{{ pin.name | lower }}){% endfor %}{% for pin in drivers %} v({{ pin.name | lower }}){% endfor %}{% for out in outputs %} v({{ out | lower }}){% endfor %}

.end
