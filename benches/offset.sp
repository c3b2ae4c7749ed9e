* offset: OUT minus INP of the unity-gain follower at the register's reset code, vos_mv
* The offset row names no load. CL is the largest the specification allows, which settles slowest and
* moves no DC figure.
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
vin inp 0 {vdd/2}
xdut inp out out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 10p

* REGISTER, reset released at 0.5 us and read 2 us later
vreset reset 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
xreg 0 reset 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

.control
tran 10n 3u
let vos = 1000 * (v(out) - v(inp))
let code = (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdd)
meas tran vos_at_read find vos at = 2.5u
meas tran code_at_read find code at = 2.5u
let vos_mv = vos_at_read
let trim_code = code_at_read
wrdata offset_follower.txt v(inp) v(out) v(trim3)
* GUARDS
* The figure is printed only with the register at 1000 and OUT within 50 mV of INP. A dead amplifier
* leaves OUT at a rail in every sample, which would read as a small sigma.
if abs(trim_code - 8) gt 0.01
  echo Error: the trim code reads $&trim_code and not 8 (1000), so the register is not at its reset code
else
  if abs(vos_mv) lt 50
    print vos_mv
  else
    echo Error: OUT is $&vos_mv mV from INP and not within 50 mV, so the follower does not follow
  end
end
.endc
.end
