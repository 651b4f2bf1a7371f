* design {{ design }}: {{ title }}, corner {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}

* SUPPLIES: the cells' own, measured, and the drivers' with the ties
Vdd vdd 0 {{ corner.vdd }}
Vcell vdd vdd_cell 0
Vdrv vdd_drv 0 {{ corner.vdd }}

* PORTS behind bare buffers
{% for port in sources -%}
Vs_{{ port.name }} s_{{ port.name }} 0 pwl({{ port.points }})
Xb_{{ port.name }} {{ port.nodes | join(' ') }} {{ buffer }}
{% endfor %}
* CELLS
{% for instance in instances -%}
X{{ instance.name }} {{ instance.nodes | join(' ') }} {{ instance.cell }}
{% endfor %}
* LOADS
{% for load in loads -%}
C{{ load.node }} {{ load.node }} 0 {{ load.value }}
{% endfor %}
.measure tran charge integ i(Vcell) from={{ start }} to={{ stop }}
.save time {% for node in saved %}v({{ node }}) {% endfor %}i(Vcell)
.end
