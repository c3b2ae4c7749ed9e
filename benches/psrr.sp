* psrr: rejection of VDD ripple at 10 kHz referred to the input, vdd_10khz_db
* The PSRR row names no load, so CL is the largest the specification allows.
vdd vdd 0 dc {vdd} ac 0
ibias ibias 0 {ibias}
vin inp 0 dc {vdd/2} ac 1
xdut inp out out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 10p

* REGISTER, held in reset at code 1000
xreg 0 vdd 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

.control
* follower gain
ac dec 20 1 100meg
* VDD ripple
alter vin acmag = 0
alter vdd acmag = 1
ac dec 20 1 100meg

* In the follower OUT / VDD = Avdd / (1 + A), which is Avdd / A times the follower gain
let follower = db(ac1.v(out))
let rejection = -db(ac2.v(out) / ac2.v(vdd))
meas ac follower_at_10khz find follower at = 10k
meas ac rejection_at_10khz find rejection at = 10k
let vdd_10khz_db = rejection_at_10khz
wrdata psrr_bode.txt rejection follower
* SENSE: the follower gain must be within 0.1 dB of unity, so that the figure is within 0.1 dB of A / Avdd.
* A dead amplifier passes no ripple and would read as a high rejection. Past 0.1 dB no figure is printed.
if abs(follower_at_10khz) lt 0.1
  print vdd_10khz_db
else
  echo Error: follower gain at 10 kHz is $&follower_at_10khz dB and not within 0.1 dB of 0 - the amplifier does not follow
end
.endc
.end
