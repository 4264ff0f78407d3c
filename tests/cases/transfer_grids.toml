# Synthetic grids for the transfer figures. Each grid is Iout = km * x * y on the 13x13 grid
# (x and y from -150 to +150 mV) plus the currents planted below, in % of the full scale
# abs(km) * (150 mV)^2, with a supply current of supply_ua at every point unless one is planted.
# The planted pairs at (x, +y) and (x, -y) cancel in the fit, so km is the fitted gain.
# Rows are written as ngspice's wrdata writes a nested sweep, x inner, unless order = "y_inner".

[clean]
km_ua_per_v2 = 150.0
supply_ua = 200.0
expect = {km_ua_per_v2 = 150.0, full_scale_ua = 3.375, supply_ua = 200.0, linearity_pct = 0.0, x_feedthrough_pct = 0.0, y_feedthrough_pct = 0.0}

[linearity_under]
km_ua_per_v2 = 150.0
supply_ua = 200.0
planted = [{x = 0.1, y = 0.05, pct = 2.99}, {x = 0.1, y = -0.05, pct = 2.99}]
expect = {km_ua_per_v2 = 150.0, linearity_pct = 2.99, x_feedthrough_pct = 0.0, y_feedthrough_pct = 0.0}

[linearity_over]
km_ua_per_v2 = 150.0
supply_ua = 200.0
planted = [{x = -0.075, y = 0.125, pct = -3.01}, {x = -0.075, y = -0.125, pct = -3.01}]
expect = {km_ua_per_v2 = 150.0, linearity_pct = 3.01}

[x_feedthrough_peak_at_negative_x]
km_ua_per_v2 = 150.0
supply_ua = 200.0
planted = [{x = -0.1, y = 0.0, pct = 2.5}, {x = 0.1, y = 0.0, pct = 1.0}]
expect = {x_feedthrough_pct = 2.5, y_feedthrough_pct = 0.0}

[x_feedthrough_peak_at_positive_x]
km_ua_per_v2 = 150.0
supply_ua = 200.0
planted = [{x = -0.1, y = 0.0, pct = 1.0}, {x = 0.1, y = 0.0, pct = -2.5}]
expect = {x_feedthrough_pct = 2.5, y_feedthrough_pct = 0.0}

[y_feedthrough_peak_at_negative_y]
km_ua_per_v2 = 150.0
supply_ua = 200.0
planted = [{x = 0.0, y = -0.15, pct = 3.2}, {x = 0.0, y = 0.15, pct = 0.5}]
expect = {y_feedthrough_pct = 3.2, x_feedthrough_pct = 0.0}

[y_feedthrough_peak_at_positive_y]
km_ua_per_v2 = 150.0
supply_ua = 200.0
planted = [{x = 0.0, y = -0.15, pct = 0.5}, {x = 0.0, y = 0.15, pct = 3.2}]
expect = {y_feedthrough_pct = 3.2, x_feedthrough_pct = 0.0}

# feedthrough is taken from Iout(0, 0), not from zero
[feedthrough_from_the_centre]
km_ua_per_v2 = 150.0
supply_ua = 200.0
planted = [{x = 0.0, y = 0.0, pct = 1.0}, {x = -0.15, y = 0.0, pct = 3.5}]
expect = {x_feedthrough_pct = 2.5, y_feedthrough_pct = 1.0}

[supply_peak_first]
km_ua_per_v2 = 150.0
supply_ua = 200.0
supply = [{x = -0.15, y = -0.15, ua = 250.0}, {x = 0.15, y = 0.15, ua = 240.0}]
expect = {supply_ua = 250.0}

[supply_peak_last]
km_ua_per_v2 = 150.0
supply_ua = 200.0
supply = [{x = -0.15, y = -0.15, ua = 240.0}, {x = 0.15, y = 0.15, ua = 250.0}]
expect = {supply_ua = 250.0}

[y_inner]
km_ua_per_v2 = 150.0
supply_ua = 200.0
order = "y_inner"
planted = [{x = 0.0, y = 0.125, pct = 1.5}]
expect = {km_ua_per_v2 = 150.0, y_feedthrough_pct = 1.5, x_feedthrough_pct = 0.0}

[wrong_sign]
km_ua_per_v2 = -150.0
supply_ua = 200.0
fails = "wrong sign"
