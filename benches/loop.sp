* loop: Tian loop-gain probe in the unity-gain follower, gbw_mhz and pm_deg
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
vin inp 0 dc {vdd/2}
xdut inp inn out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 {cload}

* REGISTER, held in reset at code 1000
xreg 0 vdd 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

* PROBE, OUT drives the loop side and INN is the load side
vprobe inn out dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
* voltage injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1 1g
* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g

* Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2), with
* Tv = -v(out) / v(inn) from the voltage run and Ti = iy / (1 - iy) from the
* current run, iy being the injected current that flows on to OUT. Both are
* multiplied out, because Ti is infinite where INN draws no current.
let vx = ac1.v(inn)
let vy = ac1.v(out)
let iy = ac2.i(vprobe)
let loop_gain = ((iy - 1) * vx - vy * iy) / ((2 - iy) * vx - vy + vy * iy)
let loop_db = db(loop_gain)
let loop_phase = 180 * cph(loop_gain) / pi
* The last crossing: a resonance past the first one can lift the loop over 0 dB again
meas ac unity when loop_db = 0 fall = last
meas ac phase_at_unity find loop_phase when loop_db = 0 fall = last
meas ac gain_at_1hz find loop_db at = 1
meas ac phase_at_1hz find loop_phase at = 1
let gbw_mhz = unity / 1e6
let pm_deg = 180 + phase_at_unity
let loop_gain_db = gain_at_1hz
wrdata loop_bode.txt loop_db loop_phase
* SENSE: a negative-feedback loop reads near 0 deg at 1 Hz (the core -0.05 at tt, its dominant pole near 1 kHz), a
* swapped one 180; only two poles under 1 Hz would lag a right loop by 90. Past 90 no figure is printed.
if abs(phase_at_1hz) lt 90
  print gbw_mhz
  print pm_deg
  print loop_gain_db
else
  echo Error: loop phase at 1 Hz is $&phase_at_1hz deg and not within 90 deg of 0 - positive feedback: are INP and INN swapped?
end
.endc
.end
