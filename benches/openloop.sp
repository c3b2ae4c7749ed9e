* openloop: large RF and CF close the loop at DC only (Opamp Design Process, slide 13), gain_db and gain_1khz_db
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
vin inp 0 dc {vdd/2} ac 1
xdut inp inn out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 {cload}

* REGISTER, held in reset at code 1000
xreg 0 vdd 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

* FEEDBACK, pole of RF and CF near 1.6e-10 Hz
rf out inn 1g
cf inn 0 1

.control
ac dec 40 0.1 1g
let gain = db(v(out))
let phase = 180 * cph(v(out)) / pi
meas ac gain_at_1hz find gain at = 1
meas ac gain_at_1khz find gain at = 1k
meas ac phase_at_1hz find phase at = 1
* The last crossing: a resonance past the first one can lift the gain over 0 dB again
meas ac unity when gain = 0 fall = last
meas ac phase_at_unity find phase when gain = 0 fall = last
let gain_db = gain_at_1hz
let unity_mhz = unity / 1e6
let open_pm_deg = 180 + phase_at_unity
let gain_1khz_db = gain_at_1khz
wrdata openloop_bode.txt gain phase
* SENSE: OUT follows INP near 0 deg at 1 Hz (the core -0.05 at tt, its dominant pole near 1 kHz), swapped inputs
* 180; only two poles under 1 Hz would lag a right amplifier by 90. Past 90 no figure is printed.
if abs(phase_at_1hz) lt 90
  print gain_db
  print unity_mhz
  print open_pm_deg
  print gain_1khz_db
else
  echo Error: open-loop phase at 1 Hz is $&phase_at_1hz deg and not within 90 deg of 0 - positive feedback: are INP and INN swapped?
end
.endc
.end
