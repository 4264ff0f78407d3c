{% extends "bench.sch.j2" %}
{% block control %}
.dc vx {{ low }} {{ high }} {{ span }} vy {{ low }} {{ high }} {{ span }}
{% endblock %}
