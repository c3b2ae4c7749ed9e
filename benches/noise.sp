* noise: input-referred noise density at 1 MHz in the open-loop arrangement of openloop, vn_1mhz_nv
* The noise row names no load, so CL is the largest the specification allows.
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
vin inp 0 dc {vdd/2} ac 1
xdut inp inn out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 10p

* REGISTER, held in reset at code 1000
xreg 0 vdd 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

* FEEDBACK, pole of RF and CF near 1.6e-10 Hz
* RF's own 4 fA/rtHz is shorted by CF, which leaves under 1e-21 V/rtHz on INN at 1 MHz.
rf out inn 1g
cf inn 0 1

.control
* one point, because meas does not read a noise plot
noise v(out) vin lin 1 1meg 1meg
setplot noise1
let vn_1mhz_nv = 1e9 * inoise_spectrum
print vn_1mhz_nv
.endc
.end
