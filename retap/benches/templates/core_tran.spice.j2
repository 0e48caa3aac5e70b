* Closed-loop core bench ({{ kit }}, {{ corner }}): {{ title }}
* Ideal sources only: supply, pump current reference, reference clock, pump pulse, reset.
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
.option {{ options }}
{% if supply_pwl %}
Vvdd vdd 0 PWL({% for t, v in supply_pwl %} {{ t }} {{ v }}{% endfor %})
{% else %}
Vvdd vdd 0 {{ vdd }}
{% endif %}
* reference as PWL: the period-step bench changes the period mid-run
Vref ref 0 PWL({% for t, v in ref_pwl %} {{ t }} {{ v }}{% endfor %})
{% if line_only %}
* the line alone (bench-speed): vctrl held at its lock point
Vvctrl vctrl 0 {{ line_only }}
{% else %}
Iref vdd iref {{ iref }}
{% if pe_pwl %}
Vpe pe 0 PWL({% for t, v in pe_pwl %} {{ t }} {{ v }}{% endfor %})
{% else %}
* pump held idle
Vpe pe 0 0
{% endif %}
{% if t_rst > 0 %}
Vrst rstb 0 PWL(0 0 {{ t_rst }} 0 {{ t_rst + t_edge }} {{ vdd }})
{% else %}
* no reset: the sequencer starts in the state the .ic below presets
Vrst rstb 0 {{ vdd }}
{% endif %}
{% endif %}
Xcore {{ core_nets }} {{ core_cell }}
{% for n in sub_loads %}
Cl_{{ n }} {{ n }} 0 {{ c_sub }}
{% endfor %}
{% for ln in extra_lines %}
{{ ln }}
{% endfor %}
{% if ic %}
.ic{% for n, v in ic %} v({{ n }})={{ v }}{% endfor %}

{% endif %}

.control
set filetype=binary
save {% for n in probes %}{{ n }} {% endfor %}

tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
rusage all
write {{ raw }} {% for n in probes %}{{ n }} {% endfor %}

quit
.endc
.end
