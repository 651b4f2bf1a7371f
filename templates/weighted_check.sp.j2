* {{ cell.name }} weighted experiment by separate measures, corner {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}

Vdd vdd 0 {{ corner.vdd }}
Vdrv vdd_drv 0 {{ corner.vdd }}
Vload vdd_load 0 {{ corner.vdd }}
Vcell vdd vdd_cell 0

{% for pin in drivers %}Vs_{{ pin.name }} s_{{ pin.name }} 0 pwl({{ pin.points }})
Xb_{{ pin.name }} d_{{ pin.name }} s_{{ pin.name }} vdd_drv 0 {{ pin.buffer }}
Vi_{{ pin.name }} d_{{ pin.name }} {{ pin.name | lower }} 0
Ba_{{ pin.name }} a_{{ pin.name }} 0 V=abs(i(Vi_{{ pin.name }}))
{% endfor %}
{% for out in outputs %}{% for k in range(4) %}Xl{{ k }}_{{ out }} l{{ k }}_{{ out | lower }} {{ out | lower }} vdd_load 0 sg13g2_inv_1
{% endfor %}{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell.name }}

{% for line in measures %}{{ line }}
{% endfor %}.end
