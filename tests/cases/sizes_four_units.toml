# The first-cut sizes with every device drawn as four units, the width raised from 17.5 to 17.52 um so that
# each finger (4.38 um) sits on the loader's 10 nm finger step.
# Widths and lengths in um.

[device.M1]
role = "triode"
w = 17.52
l = 17.5
fingers = 4

[device.M2]
role = "triode"
w = 17.52
l = 17.5
fingers = 4

[device.M3]
role = "triode"
w = 17.52
l = 17.5
fingers = 4

[device.M4]
role = "triode"
w = 17.52
l = 17.5
fingers = 4

[device.M5]
role = "follower"
w = 17.52
l = 15.75
fingers = 4

[device.M6]
role = "follower"
w = 17.52
l = 15.75
fingers = 4

[device.M7]
role = "follower"
w = 17.52
l = 15.75
fingers = 4

[device.M8]
role = "follower"
w = 17.52
l = 15.75
fingers = 4

[resistor.RU1]
role = "divider_upper"
w = 0.69
l = 50.0

[resistor.RU2]
role = "divider_upper"
w = 0.69
l = 50.0

[resistor.RU3]
role = "divider_upper"
w = 0.69
l = 50.0

[resistor.RU4]
role = "divider_upper"
w = 0.69
l = 50.0

[resistor.RL1]
role = "divider_lower"
w = 0.69
l = 50.0

[resistor.RL2]
role = "divider_lower"
w = 0.69
l = 50.0

[resistor.RL3]
role = "divider_lower"
w = 0.69
l = 50.0

[resistor.RL4]
role = "divider_lower"
w = 0.69
l = 50.0
