* timed paths: CLK port, sg13g2_lgcp_1 with GATE high, sg13g2_dfrbp_1 to the D of a second one, corner {{ corner.name }}, {{ extra }} F on q1
.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}

Vdd vdd 0 {{ corner.vdd }}
Vdrv vdd_drv 0 {{ corner.vdd }}

* PORTS, each behind a bare sg13g2_buf_2
{% for port in ports %}Vs_{{ port.name }} s_{{ port.name }} 0 pwl({{ port.points }})
Xb_{{ port.name }} {{ port.name }} s_{{ port.name }} vdd_drv 0 sg13g2_buf_2
{% endfor %}
* CELLS, GATE and RESET_B tied high
{% for instance in instances %}X{{ instance.name }} {{ instance.nodes | join(' ') }} {{ instance.cell }}
{% endfor %}Cextra q1 0 {{ extra }}

.save time v(clk) v(gclk) v(q1) v(d)
.end
