* Linear two-pole amplifier with the core's ports whose INN draws current (2 kOhm and 5 pF to ground), for
* testing the current injection of the loop-gain probe: in the follower INN's load lies in parallel with OUT
.subckt miller inp inn out ibias vdd vss trim0 trim1 trim2 trim3
.param gm1=1m r1=100k c1=1.5915n gm2=100m r2=1k c2=4.3p rinn=2k cinn=5p
g1 0 n1 inp inn {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 out n1 0 {gm2}
r2 out 0 {r2}
c2 out 0 {c2}
rinn inn 0 {rinn}
cinn inn 0 {cinn}
rbias ibias vdd 100k
.ends miller
