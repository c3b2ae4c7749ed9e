# The hand point with gm5 divided by 3, as the gm5_factor fault would size it: M5
# and I5 a third (M6 10 units instead of 30), RC three times (1.30 kOhm at tt).
# Everything else is tests/cases/miller-hand.toml.

# INPUT PAIR, W/L for gm1 at ss with body effect, L long enough that the
# length draw stays small beside the threshold draw
[device.M1]
kind = "sg13_hv_pmos"
w_um = 420.0
l_um = 0.7
fingers = 24
units = 12

[device.M2]
kind = "sg13_hv_pmos"
w_um = 420.0
l_um = 0.7
fingers = 24
units = 12

# MIRROR LOAD, long and at low gm/ID for offset
[device.M3]
kind = "sg13_hv_nmos"
w_um = 120.0
l_um = 2.0
fingers = 8
units = 4

[device.M4]
kind = "sg13_hv_nmos"
w_um = 120.0
l_um = 2.0
fingers = 8
units = 4

# SECOND STAGE, a third of the hand point's M5
[device.M5]
kind = "sg13_hv_nmos"
w_um = 90.56
l_um = 0.8
fingers = 32
units = 8

# PMOS SOURCES, one 12 um unit per 10 uA, M6 a third
[device.M6]
kind = "sg13_hv_pmos"
w_um = 120.0
l_um = 1.0
fingers = 20
units = 10

[device.M7]
kind = "sg13_hv_pmos"
w_um = 156.0
l_um = 1.0
fingers = 26
units = 13

[device.M8]
kind = "sg13_hv_pmos"
w_um = 12.0
l_um = 1.0
fingers = 2
units = 1

# COMPENSATION
[device.CC]
kind = "cap_cmim"
w_um = 57.7
l_um = 57.7
units = 2

[device.RC]
kind = "rppd"
w_um = 4.0
l_um = 19.71
units = 1

[current]
ibias_ua = 10.0
i0_ua = 130.0
i5_ua = 100.0
