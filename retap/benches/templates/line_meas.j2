delete all
save {% if p.stop_node is defined %}v({{ p.stop_node }}) {% endif %}{% for n in tap_nodes %}v({{ n }}) {% endfor %}{% for i in sub_meas %}v(sub{{ i }}) {% endfor %}i(vvdd)
{% if p.stop_node is defined %}
{# One edge is all a delay needs: stop once it has left the last node we read. #}
stop when v({{ p.stop_node }}) {{ ">" if p.stop_rise else "<" }} {{ p.vdd / 2 }}
{% endif %}
{% if p.stop_empty_after is defined %}
{# Both edges through the line: once past the first edge's entry, every tap read low again and every
   sub-tap output read high again (the bank inverts) means the falling edge has left the last of them
   (while the pulse is in the line some node is at its other level): stop there. The transient up to
   the stop is the one tstop alone would run. #}
stop when time > {{ p.stop_empty_after }}{% for n in tap_nodes %} when v({{ n }}) < {{ p.vdd / 2 }}{% endfor %}{% for i in sub_meas %} when v(sub{{ i }}) > {{ p.vdd / 2 }}{% endfor %}

{% endif %}
tran {{ tstep }} {{ p.tstop }}
rusage
echo @point {{ key }}
{% for n in tap_nodes %}
meas tran tr_{{ n | replace(".", "_") }} when v({{ n }})={{ p.vdd / 2 }} rise={{ edge }}
{% if both_edges %}
meas tran tf_{{ n | replace(".", "_") }} when v({{ n }})={{ p.vdd / 2 }} fall={{ edge }}
{% endif %}
{% endfor %}
{% for i in sub_meas %}
meas tran ts_{{ i }} when v(sub{{ i }})={{ p.vdd / 2 }} {{ sub_edge | default('fall') }}={{ edge }}
{% endfor %}
{% if sub_other_edge | default(false) %}
{# The sub-tap outputs' other edge (the line's other edge) under names of its own: tso_. #}
{% for i in sub_meas %}
meas tran tso_{{ i }} when v(sub{{ i }})={{ p.vdd / 2 }} {{ 'rise' if (sub_edge | default('fall')) == 'fall' else 'fall' }}={{ edge }}
{% endfor %}
{% endif %}
{% if p.i_from is defined %}
meas tran iavg avg i(vvdd) from={{ p.i_from }} to={{ p.i_from + period }}
{% endif %}
destroy all
