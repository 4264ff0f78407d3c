# Synthetic Iout / y responses for the bandwidth measurement.
# A root is real when it has no q, and a complex pair at hz with quality factor q otherwise.
# leaves is the edge that the response crosses first: "+3", "-3" or "never".

[[case]]
name = "single_pole"
about = "one pole at 20 MHz, whose -3 dB point is 20 MHz times sqrt(10^0.3 - 1), 19.953 MHz"
gain = 15e-6
poles = [{hz = 20e6}]
zeros = []
leaves = "-3"
hand_mhz = 19.953

[[case]]
name = "dip_then_rise"
about = "dips by 1.9 dB near 40 MHz, then rises through +3 dB near 278 MHz, as the cell does"
gain = 9e-6
poles = [{hz = 30e6}]
zeros = [{hz = 45e6}, {hz = 150e6}]
leaves = "+3"

[[case]]
name = "peak_then_fall"
about = "a resonance at 100 MHz with q = 2 rises through +3 dB near 60 MHz, then falls through -3 dB above it"
gain = 9e-6
poles = [{hz = 100e6, q = 2}]
zeros = []
leaves = "+3"

[[case]]
name = "fall_then_rise"
about = "falls through -3 dB near 10.9 MHz to -8 dB, then rises through +3 dB above 100 MHz"
gain = 9e-6
poles = [{hz = 10e6}]
zeros = [{hz = 50e6}, {hz = 50e6}]
leaves = "-3"

[[case]]
name = "flat"
about = "no pole or zero, so the response never leaves the band"
gain = 9e-6
poles = []
zeros = []
leaves = "never"

[[case]]
name = "pole_just_above_sweep"
about = "a pole at 1.05 GHz is at -2.80 dB at 1 GHz, just inside the band"
gain = 9e-6
poles = [{hz = 1.05e9}]
zeros = []
leaves = "never"

[[case]]
name = "pole_just_inside_sweep"
about = "a pole at 0.98 GHz crosses -3 dB at 977.7 MHz, just below the top of the sweep"
gain = 9e-6
poles = [{hz = 0.98e9}]
zeros = []
leaves = "-3"

[[case]]
name = "zero_just_above_sweep"
about = "a zero at 1.02 GHz is at +2.93 dB at 1 GHz, just inside the band"
gain = 9e-6
poles = []
zeros = [{hz = 1.02e9}]
leaves = "never"

[[case]]
name = "zero_just_inside_sweep"
about = "a zero at 0.98 GHz crosses +3 dB just below the top of the sweep"
gain = 9e-6
poles = []
zeros = [{hz = 0.98e9}]
leaves = "+3"
