{% extends "bench.sch.j2" %}
{% block control %}
* operating points at the four corners of the input square, run by dramul.measure region,
* which adds a .save line for every transistor of the netlist it is given
.dc vx {{ low }} {{ high }} {{ span }} vy {{ low }} {{ high }} {{ span }}
{% endblock %}
