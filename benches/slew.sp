* slew: rising and falling slew rates of the unity-gain follower, sr_vus the smaller
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
xdut inp out out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 {cload}

* REGISTER, held in reset at code 1000
xreg 0 vdd 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

* STEP, VDD/2 - 0.5 V to VDD/2 + 0.3 V
* The 0.8 V step switches the pair fully (that takes about 0.2 V) and stays under
* its upper common-mode limit, which the tail source M7 sets. At ss (3.0 V) the top,
* 1.8 V, leaves M7 0.17 V over its saturation voltage, and the bottom, 1.0 V, leaves
* every device about 0.5 V or more (the least is M3, the diode). The step is centred
* 0.1 V under VDD/2 to keep the top clear of the limit. Both levels follow VDD, so at
* 3.3 V M7 keeps 0.29 V.
vin inp 0 pulse({vdd/2 - 0.5} {vdd/2 + 0.3} 0.5u 1n 1n 2u 10u)

.control
tran 2n 4u
meas tran out_low find v(out) at = 0.48u
meas tran out_high find v(out) at = 2.48u
let step = out_high - out_low
let low_mark = out_low + 0.2 * step
let high_mark = out_low + 0.8 * step
meas tran rise_start when v(out) = $&low_mark rise = 1 td = 0.5u
meas tran rise_end when v(out) = $&high_mark rise = 1 td = 0.5u
meas tran fall_start when v(out) = $&high_mark fall = 1 td = 2.5u
meas tran fall_end when v(out) = $&low_mark fall = 1 td = 2.5u
let sr_rise_vus = 0.6 * step / (rise_end - rise_start) / 1e6
let sr_fall_vus = 0.6 * step / (fall_end - fall_start) / 1e6
* the smaller edge, and no figure when either measure failed
let sr_vus = 0.5 * (sr_rise_vus + sr_fall_vus - abs(sr_rise_vus - sr_fall_vus))
wrdata slew_step.txt v(inp) v(out)
* SENSE: OUT must have settled to the 0.8 V input step within 1% before the falling edge, or the marks are
* wrong. Past that no figure is printed.
if abs(step - 0.8) lt 0.008
  print sr_rise_vus
  print sr_fall_vus
  print sr_vus
else
  echo Error: OUT moved $&step V for the 0.8 V input step - it did not settle or does not follow
end
.endc
.end
