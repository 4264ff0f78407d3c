{% extends "bench.sch.j2" %}
{% block control %}
{# the copies follow v(y) through the B sources, so one AC source on vy drives every y copy in antiphase #}
.control
set wr_singlescale
set wr_vecnames
alter vx dc={{ x }}
alter vy acmag=1
op
wrdata {{ bias }} v(x)
ac dec {{ per_decade }} {{ start }} {{ stop }}
let iout_re = real({{ iout }})
let iout_im = imag({{ iout }})
let y_re = real(v(y))
let y_im = imag(v(y))
wrdata {{ data }} iout_re iout_im y_re y_im
.endc
{% endblock %}
