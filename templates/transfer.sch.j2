{% extends "bench.sch.j2" %}
{% block control %}
.control
set wr_singlescale
set wr_vecnames
dc vx {{ low }} {{ high }} {{ step }} vy {{ low }} {{ high }} {{ step }}
wrdata {{ data }} v(x) v(y) {{ currents }} i(vdd)
.endc
{% endblock %}
