{% extends "bench.sch.j2" %}
{# option temp redoes the devices' temperature update at the next analysis, which a deck at .temp 125 confirms in the tests #}
{% block control %}
.control
set wr_singlescale
set wr_vecnames
{% for point in points %}
option temp={{ point.temp }}
dc vx {{ low }} {{ high }} {{ step }} vy {{ low }} {{ high }} {{ step }}
wrdata {{ point.data }} v(x) v(y) {{ currents }} i(vdd)
{% endfor %}
.endc
{% endblock %}
