* invgain: gain from the inverting input (Opamp Design Process, slide 14), gain_db and gain_1khz_db
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
vref inp 0 {vdd/2}
xdut inp inn out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 {cload}

* REGISTER, held in reset at code 1000
xreg 0 vdd 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

* FEEDBACK AND DRIVE, pole of RF and CF near 1.6e-10 Hz
* RF sets the DC operating point and CF carries the signal onto INN. The gain is
* taken from INN itself, so the share of OUT that RF leaves on INN does not enter.
rf out inn 1g
vin drive 0 dc 0 ac 1
cf drive inn 1

.control
ac dec 40 0.1 1g
let inverting = -v(out) / v(inn)
let gain = db(inverting)
let phase = 180 * cph(inverting) / pi
meas ac gain_at_1hz find gain at = 1
meas ac gain_at_1khz find gain at = 1k
meas ac phase_at_1hz find phase at = 1
let gain_db = gain_at_1hz
let gain_1khz_db = gain_at_1khz
wrdata invgain_bode.txt gain phase
* SENSE: -OUT / INN reads near 0 deg at 1 Hz, as openloop's OUT / INP does, and 180 with swapped inputs.
* Past 90 no figure is printed.
if abs(phase_at_1hz) lt 90
  print gain_db
  print gain_1khz_db
else
  echo Error: inverting-input phase at 1 Hz is $&phase_at_1hz deg and not within 90 deg of 0 - positive feedback: are INP and INN swapped?
end
.endc
.end
