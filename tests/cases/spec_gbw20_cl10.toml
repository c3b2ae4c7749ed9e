# A specification of our own beside specs/miller.toml, to try the walk on
# another load and GBW; each value carries its unit.

[specification]
gbw = "20 MHz"                   # loop gain crossing, CL 10 pF
cload = "10 pF"
phase_margin = "60 deg"          # unity-gain feedback, CL 1 pF and 10 pF
offset_sigma = "1 mV"            # over 40 mismatch samples, at the trim's reset code
residual_offset = "0.5 mV"       # after the trim search, every one of 40 samples
supply_current = "1400 uA"        # IBIAS included
vdd = "3.3 V"
vdd_min = "3.0 V"
input_common_mode = "1.65 V"     # VDD/2 at 3.3 V
