* Supply current of detector + pump + start-up at the reference frequency ({{ kit }}, {{ corner }}).
* The line's output is the reference shifted by dt (early: the start-up counter runs, its busiest
* state); the pump drives a filter capacitor from a bench current reference.
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
.option reltol=1e-3 method=gear
Vvdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref }}
Vref ref 0 PULSE(0 {{ vdd }} {{ period }} {{ t_edge }} {{ t_edge }} {{ period / 2 - t_edge }} {{ period }})
Vline line 0 PULSE(0 {{ vdd }} {{ period + dt }} {{ t_edge }} {{ t_edge }} {{ period / 2 - t_edge }} {{ period }})
* pump pulse a fifth of each cycle, once the decision has settled
Vpe pe 0 PULSE(0 {{ vdd }} {{ period + 0.3 * period }} {{ t_edge }} {{ t_edge }} {{ 0.2 * period }} {{ period }})
Vrst rstb 0 PWL(0 0 {{ 1.5 * period }} 0 {{ 1.5 * period + t_edge }} {{ vdd }})
Cf vctrl 0 {{ c_filter }}
Xc ref line pe rstb iref vctrl locked lost vdd 0 {{ cell }}

.control
save i(vvdd) v(vctrl){% for i in range(5) %} v(xc.xsu.c{{ i }}){% endfor %} v(ref)
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
rusage totanalysis
meas tran iavg avg i(vvdd) from={{ t_from }} to={{ tstop }}
{% for i in range(5) %}
meas tran c{{ i }} find v(xc.xsu.c{{ i }}) at={{ tstop }}
{% endfor %}
quit
.endc
.end
