* Charge-pump DC currents ({{ kit }}, {{ corner }}): vctrl held by a source, one switch state
* per sweep; i(vvc) > 0 is current the pump pushes into the filter node.
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
.option reltol=1e-5 abstol=1e-14
Vvdd vdd 0 {{ vdd }}
Iref vdd iref {{ iref }}
Vvc vctrl 0 {{ vdd / 2 }}
Vup up 0 0
Vupb upb 0 {{ vdd }}
Vdn dn 0 0
Vdnb dnb 0 {{ vdd }}
Vupa upa 0 0
Vupab upab 0 {{ vdd }}
Vdna dna 0 0
Vdnab dnab 0 {{ vdd }}
Xp vctrl iref up upb dn dnb upa upab dna dnab vdd 0 {{ cell }}

.control
{% for st in states %}
alter vup dc = {{ vdd if st.up else 0 }}
alter vupb dc = {{ 0 if st.up else vdd }}
alter vdn dc = {{ vdd if st.dn else 0 }}
alter vdnb dc = {{ 0 if st.dn else vdd }}
alter vupa dc = {{ vdd if st.upa else 0 }}
alter vupab dc = {{ 0 if st.upa else vdd }}
alter vdna dc = {{ vdd if st.dna else 0 }}
alter vdnab dc = {{ 0 if st.dna else vdd }}
dc vvc {{ v_lo }} {{ v_hi }} {{ v_step }}
echo @point {{ st.key }}
{% for v in v_points %}
meas dc i{{ loop.index0 }} find i(vvc) at={{ v }}
meas dc f{{ loop.index0 }} find v(xp.vfb) at={{ v }}
{% endfor %}
meas dc isup find i(vvdd) at={{ vdd / 2 }}
destroy all
{% endfor %}
quit
.endc
.end
