* Two-pole amplifier with the core's ports whose second stage is fed through a resonance of Q 8 at 30 MHz:
* its loop gain falls through 0 dB at 11.8 MHz, rises back and falls again at 33.6 MHz, for testing that the
* benches judge the last crossing
.subckt miller inp inn out ibias vdd vss trim0 trim1 trim2 trim3
.param gm1=1m r1=100k c1=1.5915n rq=23.56 lq=1u cq=28.145p gm2=100m r2=1k
g1 0 n1 inp inn {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
* unity buffer into RQ and LQ in series and CQ to ground: 1 / (2 pi sqrt(LQ CQ)) = 30 MHz, sqrt(LQ / CQ) / RQ = 8
e1 nr 0 n1 0 1
rq nr nl {rq}
lq nl nq {lq}
cq nq 0 {cq}
g2 0 out nq 0 {gm2}
r2 out 0 {r2}
rbias ibias vdd 100k
.ends miller
