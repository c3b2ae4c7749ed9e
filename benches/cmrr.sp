* cmrr: common-mode rejection at 10 kHz by two equal sources in series with the inputs, cm_10khz_db
* The CMRR row names no load, so CL is the largest the specification allows.
vdd vdd 0 {vdd}
ibias ibias 0 {ibias}
vmid mid 0 {vdd/2}
xdut inp inn out ibias vdd 0 trim0 trim1 trim2 trim3 miller
cl out 0 10p

* REGISTER, held in reset at code 1000
xreg 0 vdd 0 0 0 0 trim0 trim1 trim2 trim3 trim_register

* COMMON-MODE SOURCES, INP = VDD/2 + VCM and INN = OUT + VCM
vcmp inp mid dc 0 ac 1
vcmn inn out dc 0 ac 0

.control
* follower gain, VCMP alone
ac dec 20 1 100meg
* both sources
alter vcmn acmag = 1
ac dec 20 1 100meg

* The loop holds INP - INN to -OUT, so OUT / VCM = Acm / (1 + A - Acm / 2), about Acm / A times the
* follower gain
let follower = db(ac1.v(out))
let rejection = -db(ac2.v(out))
meas ac follower_at_10khz find follower at = 10k
meas ac rejection_at_10khz find rejection at = 10k
let cm_10khz_db = rejection_at_10khz
wrdata cmrr_bode.txt rejection follower
* SENSE: the follower gain must be within 0.1 dB of unity, so that the figure is within 0.1 dB of A / Acm.
* A dead amplifier passes no common mode and would read as a high rejection. Past 0.1 dB no figure is printed.
if abs(follower_at_10khz) lt 0.1
  print cm_10khz_db
else
  echo Error: follower gain at 10 kHz is $&follower_at_10khz dB and not within 0.1 dB of 0 - the amplifier does not follow
end
.endc
.end
