# First cut, written from the hand estimate in doc/design.md. The sizer (make sizes) will replace this file.
# Widths and lengths in um. A device of N fingers is drawn as N units of w/N, each in its own isolated p-well.

[device.M1]
role = "triode"
w = 10.0
l = 10.0
fingers = 2

[device.M2]
role = "triode"
w = 10.0
l = 10.0
fingers = 2

[device.M3]
role = "triode"
w = 10.0
l = 10.0
fingers = 2

[device.M4]
role = "triode"
w = 10.0
l = 10.0
fingers = 2

[device.M5]
role = "follower"
w = 10.0
l = 9.0
fingers = 2

[device.M6]
role = "follower"
w = 10.0
l = 9.0
fingers = 2

[device.M7]
role = "follower"
w = 10.0
l = 9.0
fingers = 2

[device.M8]
role = "follower"
w = 10.0
l = 9.0
fingers = 2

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
