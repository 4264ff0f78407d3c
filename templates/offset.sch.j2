{% extends "bench.sch.j2" %}
{% block control %}
.control
set wr_singlescale
set wr_vecnames
dc vx {{ low }} {{ high }} {{ edge }} vy {{ low }} {{ high }} {{ edge }}
wrdata {{ data }} v(x) v(y) {{ currents }}
.endc
{% endblock %}
