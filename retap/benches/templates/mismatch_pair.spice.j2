* Two identical diode-connected devices fed the same current: their gate voltages differ
* only by the mismatch the kit draws per instance.
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
Vvdd vdd 0 {{ vdd }}
I1 vdd g1 {{ i_bias }}
I2 vdd g2 {{ i_bias }}
Xpair g1 g2 0 {{ cell }}

.control
{% for seed in seeds %}
setseed {{ seed }}
mc_source
op
echo @point s{{ seed }}
let dvgs = v(g1) - v(g2)
print dvgs
destroy all
{% endfor %}
quit
.endc
.end
