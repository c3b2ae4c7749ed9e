* Small-signal Miller core with the core's ports, the nodes N1, N2, NZ, OUT and IBIAS of bugsizer.loop drawn as
* G sources, resistors and capacitors, for testing the loop model against the loop bench. The feedforward of M1
* and M4, the gates of M1 and the bias line are all but nothing by default, so that a fit of N1 or N2 sees the
* three-node core.
.subckt miller inp inn out ibias vdd vss trim0 trim1 trim2 trim3
.param gm1=1m gm3=0.55m gm5=3.5m g1=11u g2=10u go=30u cm=0.5p c1=0.6p c2=0.5p cgd5=60f cc=10p rc=430 cdg1=1e-21 cdg4=1e-21 cin=1e-21 gm6=1e-9 cgd6=1e-21 cdg6=1e-21 gbias=10u cbias=1e-21
* pair, half the differential input into each drain
gp1 0 n1 inp inn {gm1/2}
gp2 n2 0 inp inn {gm1/2}
* s cdg1 times the same input taken from N1: a capacitor's current copied by a CCCS
ex1 x1 0 inp inn 1
vx1 x1 y1 0
cx1 y1 0 {cdg1}
fx1 n1 0 vx1 1
* mirror, M3 the diode and M4 into N2, less s cdg4 v(N1)
gm3 n1 0 n1 0 {gm3}
r1 n1 0 {1/g1}
cm n1 0 {cm}
gm4 n2 0 n1 0 {gm3}
ex4 x4 0 n1 0 1
vx4 x4 y4 0
cx4 y4 0 {cdg4}
fx4 0 n2 vx4 1
r2 n2 0 {1/g2}
c1 n2 0 {c1}
* gates of M1 on INN, which is OUT in the follower
cin inn 0 {cin}
* compensation
rc n2 nz {rc}
cc nz out {cc}
cgd5 n2 out {cgd5}
* second stage
gm5 out 0 n2 0 {gm5}
ro out 0 {1/go}
c2 out 0 {c2}
* bias line: s cgd6 v(OUT) into IBIAS, M8 and the gates there, M6 back into OUT less s cdg6 v(IBIAS)
ex6 x6 0 out 0 1
vx6 x6 y6 0
cx6 y6 0 {cgd6}
fx6 vdd ibias vx6 1
rbias ibias vdd {1/gbias}
cbias ibias vdd {cbias}
gm6 out 0 ibias vdd {gm6}
ex7 x7 0 ibias vdd 1
vx7 x7 y7 0
cx7 y7 0 {cdg6}
fx7 0 out vx7 1
.ends miller
