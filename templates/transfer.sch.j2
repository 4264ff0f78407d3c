{% extends "bench.sch.j2" %}
{% block control %}
.control
set wr_singlescale
set wr_vecnames
dc vx {{ low }} {{ high }} {{ step }} vy {{ low }} {{ high }} {{ step }}
wrdata {{ data }} v(x) v(y) i(vz) i(vdd)
.endc
{% endblock %}
