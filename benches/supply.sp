* supply: current from VDD with the IBIAS reference included, and start-up from VDD = 0
* The DC values set the operating point and the transient ramps VDD and the
* reference together from zero. The supply row names no load, so CL is the
* largest the specification allows.
vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
ibias ibias 0 dc {ibias} pwl(0 0 5u {ibias})
ein inp 0 vdd 0 0.5
xdut inp out out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 10p

* REGISTER, held in reset at code 1000
* Its outputs stand at the full {vdd} from the start of the ramp, above VDD until the ramp ends. The
* TRIM pins drive gates only, so this adds no supply current.
xreg 0 vdd 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

.control
op
let idd_ua = -1e6 * i(vdd)
let out_op_v = v(out)
let bias_op_v = v(vdd) - v(ibias)
print idd_ua
tran 10n 60u
let bias_v = v(vdd) - v(ibias)
meas tran out_end_v find v(out) at = 60u
meas tran bias_end_v find bias_v at = 60u
meas tran idd_end avg i(vdd) from = 55u to = 60u
let idd_end_ua = -1e6 * idd_end
let out_error_mv = 1000 * (out_end_v - op1.out_op_v)
let bias_error_mv = 1000 * (bias_end_v - op1.bias_op_v)
let target = 0.99 * op1.out_op_v
meas tran startup when v(out) = $&target rise = last
let startup_us = startup * 1e6
print out_error_mv
print bias_error_mv
print startup_us
print idd_end_ua
wrdata supply_startup.txt v(vdd) v(out) bias_v
.endc
.end
