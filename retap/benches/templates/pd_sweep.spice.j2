* Phase-detector decision sweep ({{ kit }}, {{ corner }}): one decision per reference cycle,
* the line edge moved by dt[k] in cycle k (dt > 0: line after reference).
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear
Vvdd vdd 0 {{ vdd }}
Vref ref 0 PULSE(0 {{ vdd }} {{ toff }} {{ t_edge }} {{ t_edge }} {{ period / 2 - t_edge }} {{ period }})
* dt in ps as a voltage, stepped while the line is low
Vdt dtn 0 PWL({% for t, v in dt_pwl %} {{ t }} {{ v }}{% endfor %})
Bline line 0 V = {{ vdd }} * min(max((time - floor(time / {{ period }}) * {{ period }} - {{ toff }} - v(dtn) * 1e-12) / {{ t_edge }}, 0), 1) * min(max(({{ toff + period / 2 }} - (time - floor(time / {{ period }}) * {{ period }})) / {{ t_edge }}, 0), 1)
Xpd ref line early late vdd 0 rt_pd
Ce early 0 {{ c_load }}
Cl late 0 {{ c_load }}

.control
save v(early) v(late) i(vvdd)
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
rusage totanalysis
{% for t in t_sample %}
meas tran e{{ loop.index0 }} find v(early) at={{ t }}
{% endfor %}
meas tran iavg avg i(vvdd) from={{ toff }} to={{ tstop }}
quit
.endc
.end
