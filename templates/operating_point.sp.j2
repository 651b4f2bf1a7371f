* {{ cell.name }} bare operating point, corner {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}

* SUPPLY
Vdd vdd 0 {{ corner.vdd }}
Vp vdd vdd_cell 0

* IDEAL PIN SOURCES
{% for pin, level in levels.items() %}Vin_{{ pin }} {{ pin | lower }} 0 {{ level * corner.vdd }}
{% endfor %}
{% for pin in outputs %}Cl_{{ pin }} {{ pin | lower }} 0 1f
{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell.name }}
.end
