{{ title }}
{{ header }}
.param vdd={{ vdd }}
.include {{ netlist }}
{{ elements }}
.control
set wr_singlescale
set wr_vecnames
dc vx {{ low }} {{ high }} {{ edge }} vy {{ low }} {{ high }} {{ edge }}
wrdata nominal.txt v(x) v(y) i(vz)
{% for step in steps %}
alter {{ step.probe }} = {{ step.delvto }}
dc vx {{ low }} {{ high }} {{ edge }} vy {{ low }} {{ high }} {{ edge }}
wrdata {{ step.data }} v(x) v(y) i(vz)
alter {{ step.probe }} = 0
{% endfor %}
dc vx {{ low }} {{ high }} {{ edge }} vy {{ low }} {{ high }} {{ edge }}
wrdata restored.txt v(x) v(y) i(vz)
.endc
.op
.end
