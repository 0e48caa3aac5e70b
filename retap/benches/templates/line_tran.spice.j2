* {{ title }} ({{ kit }}, {{ corner }})
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
.option reltol={{ reltol | default(1e-4) }} method=gear{{ solver | default('') }}
Vvdd vdd 0 {{ vdd }}
Vvctrl vctrl 0 {{ vctrl0 }}
* The ideal clock drives only the leading dummies: the taps see a stage-shaped edge.
Vclk inp 0 PULSE(0 {{ vdd }} {{ t_first }} {{ t_edge }} {{ t_edge }} {{ period / 2 - t_edge }} {{ period }})
Xline inp out vctrl vdd 0 {% for i in range(n_sub) %}sub{{ i }} {% endfor %}{{ line_cell }}
{% for i in range(n_sub) %}
Cl{{ i }} sub{{ i }} 0 {{ c_sub }}
{% endfor %}

.control
{% if seeds %}
{# Monte Carlo: each seed redraws every instance's mismatch (setseed + mc_source). #}
{% for seed in seeds %}
setseed {{ seed }}
mc_source
{% set p = points[0] %}
{% set key = "s" ~ seed %}
{% include "line_meas.j2" %}
{% endfor %}
{% else %}
{% for p in points %}
alter vvctrl dc = {{ p.vctrl }}
alter vvdd dc = {{ p.vdd }}
{% set key = loop.index0 %}
{% include "line_meas.j2" %}
{% endfor %}
{% endif %}
quit
.endc
.end
