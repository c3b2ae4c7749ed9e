# Hand design point of the Miller op-amp core, typed from the single-device
# sweeps of specs/hand (doc/miller.md, section "Hand design point").
# Widths and lengths in um, w_um is the total over all units, fingers the
# total over all units. Each unit is one instance with ng = fingers / units.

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

# SECOND STAGE, M5 short (0.8 um) with VGS5 = VGS3 at tt
[device.M5]
kind = "sg13_hv_nmos"
w_um = 272.0
l_um = 0.8
fingers = 32
units = 8

# PMOS SOURCES, one 12 um unit per 10 uA
[device.M6]
kind = "sg13_hv_pmos"
w_um = 360.0
l_um = 1.0
fingers = 60
units = 30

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

# RC at bcs and 125 C 1.2 times the largest 1/gm5 (ss), so the zero stays in
# the left half-plane at every corner (design review R8, R9)
[device.RC]
kind = "rppd"
w_um = 4.0
l_um = 6.4
units = 1

[current]
ibias_ua = 10.0
i0_ua = 130.0
i5_ua = 300.0

# PREDICTIONS, from the sweeps at each corner's temperature and supply;
# gbw is 0.93 gm1 / (2 pi CC) with CC at the corner's cap section
[prediction.tt]
gm1_ms = 1.069
gm5_ms = 3.78
gbw_mhz = 15.8
offset_sigma_mv = 0.61

[prediction.ss]
gm1_ms = 0.853
gm5_ms = 3.03
gbw_mhz = 11.5

[prediction.ff]
gm1_ms = 1.271
gm5_ms = 4.36
gbw_mhz = 20.9

[prediction.ss_bcs]
gm1_ms = 0.853
gm5_ms = 3.03
gbw_mhz = 14.0

[prediction.ff_hot]
gm1_ms = 0.885
gm5_ms = 3.15
gbw_mhz = 14.6

[prediction.sf_hot]
gm1_ms = 0.880
gm5_ms = 3.06
gbw_mhz = 14.5
