* Charge-sharing kick ({{ kit }}, {{ corner }}): the filter at vcont, one up (then one down)
* switch closing; vctrl sampled just before and {{ t_win }} s after each edge.
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear
Vvdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref }}
Cf vctrl 0 {{ c_filter }}
* sets the operating point of vctrl; its RC (tens of us) is far slower than the window
Rdc vctrl vset 1e6
Vset vset 0 {{ vcont }}
Vup up 0 PULSE(0 {{ vdd }} {{ t_up }} {{ t_edge }} {{ t_edge }} {{ tp }} 1)
Vupb upb 0 PULSE({{ vdd }} 0 {{ t_up }} {{ t_edge }} {{ t_edge }} {{ tp }} 1)
Vdn dn 0 PULSE(0 {{ vdd }} {{ t_dn }} {{ t_edge }} {{ t_edge }} {{ tp }} 1)
Vdnb dnb 0 PULSE({{ vdd }} 0 {{ t_dn }} {{ t_edge }} {{ t_edge }} {{ tp }} 1)
Vupa upa 0 0
Vupab upab 0 {{ vdd }}
Vdna dna 0 0
Vdnab dnab 0 {{ vdd }}
Xp vctrl iref up upb dn dnb upa upab dna dnab vdd 0 {{ cell }}

.control
set numdgt=10
{% for vc in vconts %}
alter vset dc = {{ vc }}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
echo @point {{ loop.index0 }}
meas tran vu0 find v(vctrl) at={{ t_up - 2 * t_edge }}
meas tran vu1 find v(vctrl) at={{ t_up + t_win }}
meas tran vd0 find v(vctrl) at={{ t_dn - 2 * t_edge }}
meas tran vd1 find v(vctrl) at={{ t_dn + t_win }}
let ku = vu1 - vu0
let kd = vd1 - vd0
print ku kd
destroy all
{% endfor %}
quit
.endc
.end
