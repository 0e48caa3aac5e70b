* Start-up sequencer logic ({{ kit }}, {{ corner }}): detector decisions from bench sources,
* one per reference cycle; state read once per cycle.
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
.option {{ options }}
Vvdd vdd 0 {{ vdd }}
Vclk clk 0 PULSE(0 {{ vdd }} {{ period }} {{ t_edge }} {{ t_edge }} {{ period / 2 - t_edge }} {{ period }})
* pump pulse: 0.3 of each cycle, once the decision has settled; commands read inside it
Vpe pe 0 PULSE(0 {{ vdd }} {{ period + 0.2 * period }} {{ t_edge }} {{ t_edge }} {{ 0.3 * period }} {{ period }})
Vearly early 0 PWL({% for t, v in early_pwl %} {{ t }} {{ v }}{% endfor %})
Vlate late 0 PWL({% for t, v in late_pwl %} {{ t }} {{ v }}{% endfor %})
Vrst rstb 0 PWL(0 0 {{ t_rst }} 0 {{ t_rst + t_edge }} {{ vdd }})
Cf vctrl 0 1p
Rl vctrl 0 1e6
Xsu clk early late pe rstb vctrl up upb dn dnb upa upab dna dnab locked lost vdd 0 rt_startup

.control
save{% for s in probes %} v({{ s }}){% endfor %} v(dn) v(up) v(dna) v(upa) v(vctrl) i(vvdd)
tran {{ tstep }} {{ tstop }}
rusage totanalysis
{% for k in range(n_cycles) %}
echo @point {{ k }}
{% for s in probes %}
meas tran s_{{ s | replace(".", "_") }} find v({{ s }}) at={{ (k + 1) * period + 0.7 * period }}
{% endfor %}
meas tran dnp find v(dn) at={{ (k + 1) * period + 0.45 * period }}
meas tran upp find v(up) at={{ (k + 1) * period + 0.45 * period }}
meas tran dnap find v(dna) at={{ (k + 1) * period + 0.45 * period }}
meas tran upap find v(upa) at={{ (k + 1) * period + 0.45 * period }}
{% endfor %}
meas tran vrst find v(vctrl) at={{ t_rst }}
meas tran iavg avg i(vvdd) from={{ period }} to={{ tstop }}
quit
.endc
.end
