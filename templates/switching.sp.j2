* {{ cell.name }} {{ title }}, corner {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
{% if options %}.option {{ options }}
{% endif %}
.param vdd={{ corner.vdd }} sp={{ spacing }} lead={{ lead }} tr={{ source_ramp }}
{% for name, value in params.items() %}.param {{ name }}={{ value }}
{% endfor %}

* SUPPLY AND MONITORS
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vp vdd vdd_cell 0
Fp 0 qt_vdd Vp 1
Cq_vdd qt_vdd 0 1f
Rq_vdd qt_vdd 0 1e15
.ic v(qt_vdd)=0

* DRIVERS
{% for pin in drivers %}
Vsrc_{{ pin.name }} src_{{ pin.name }} 0 pwl({{ pin.pwl }})
{% for stage in pin.pre %}Xpre{{ loop.index }}_{{ pin.name }} pre{{ loop.index }}_{{ pin.name }} {{ 'src' if loop.first else 'pre' ~ loop.index0 }}_{{ pin.name }} vdd_drv 0 {{ stage }}
{% endfor %}{% for index in range(pin.rung_count) %}Xrung{{ index }}_{{ pin.name }} drv_{{ pin.name }} {{ ('pre' ~ pin.pre | length) if pin.pre else 'src' }}_{{ pin.name }} vdd_drv 0 {{ pin.rung }}
{% endfor %}Cs_{{ pin.name }} drv_{{ pin.name }} 0 {{ '{' }}cs_{{ pin.name | lower }}{{ '}' }}
Vin_{{ pin.name }} drv_{{ pin.name }} {{ pin.name | lower }} 0
B{{ pin.name }} 0 qt_{{ pin.name }} I=0.5*abs(i(Vin_{{ pin.name }}))
Cq_{{ pin.name }} qt_{{ pin.name }} 0 1f
Rq_{{ pin.name }} qt_{{ pin.name }} 0 1e15
.ic v(qt_{{ pin.name }})=0
{% endfor %}

* LOADS
{% for pin in outputs %}Cl_{{ pin }} {{ pin | lower }} 0 {{ '{' }}cl_{{ pin | lower }}{{ '}' }}
{% endfor %}

* CELL
Xdut {{ ports | join(' ') }} {{ cell.name }}

.save time v(qt_vdd) i(Vp){% for pin in drivers %} v({{ pin.name | lower }}) v(qt_{{ pin.name }}) i(Vin_{{ pin.name }}){% endfor %}{% for pin in outputs %} v({{ pin | lower }}){% endfor %}{% for node in probes %} v({{ node }}){% endfor %}

.end
