# Km in uA/V2 at -40, 27 and 125 C for the temperature measurement, with the ratio it must give.

[[case]]
name = "falling"
km = {m40c = 240.0, 27c = 153.0, 125c = 90.0}
k_ratio = 2.6666666667

[[case]]
name = "rising"
km = {m40c = 90.0, 27c = 153.0, 125c = 240.0}
k_ratio = 2.6666666667

[[case]]
name = "greatest_at_room"
km = {m40c = 150.0, 27c = 200.0, 125c = 100.0}
k_ratio = 2.0

[[case]]
name = "flat"
km = {m40c = 153.0, 27c = 153.0, 125c = 153.0}
k_ratio = 1.0
