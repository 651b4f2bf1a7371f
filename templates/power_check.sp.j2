* {{ cell.name }} power check, {{ title }}, corner {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}

* SUPPLIES
Vdd vdd 0 {{ corner.vdd }}
Vbuffers vbuf 0 {{ corner.vdd }}
Vcell vdd vdd_cell 0

* INPUTS, each behind its buffer chain and shaping capacitor
{% for pin in pins %}Vs_{{ pin.name }} s_{{ pin.name }} 0 pwl({{ pin.points }})
{% for stage in pin.chain %}Xb{{ loop.index }}_{{ pin.name }} {{ stage.output }} {{ stage.input }} vbuf 0 {{ stage.cell }}
{% endfor %}Cshape_{{ pin.name }} d_{{ pin.name }} 0 {{ pin.cs }}
Vi_{{ pin.name }} d_{{ pin.name }} {{ pin.name | lower }} 0
{% endfor %}
* LOADS
{% for name, value in loads.items() %}Cload_{{ name }} {{ name | lower }} 0 {{ value }}
{% endfor %}
* CELL
Xdut {{ ports | join(' ') }} {{ cell.name }}

* MEASUREMENTS
{% for line in measures %}{{ line }}
{% endfor %}.end
