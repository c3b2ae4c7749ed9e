* Small-signal Miller core with the core's ports, the nodes N1, N2, NZ and OUT of bugsizer.loop drawn as
* G sources, resistors and capacitors, for testing the loop model against the loop bench
.subckt miller inp inn out ibias vdd vss trim0 trim1 trim2 trim3
.param gm1=1m gm3=0.55m gm5=3.5m g1=11u g2=10u go=30u cm=0.5p c1=0.6p c2=0.5p cgd5=60f cc=10p rc=430
* pair, half the differential input into each drain
gp1 0 n1 inp inn {gm1/2}
gp2 n2 0 inp inn {gm1/2}
* mirror, M3 the diode and M4 into N2
gm3 n1 0 n1 0 {gm3}
r1 n1 0 {1/g1}
cm n1 0 {cm}
gm4 n2 0 n1 0 {gm3}
r2 n2 0 {1/g2}
c1 n2 0 {c1}
* compensation
rc n2 nz {rc}
cc nz out {cc}
cgd5 n2 out {cgd5}
* second stage
gm5 out 0 n2 0 {gm5}
ro out 0 {1/go}
c2 out 0 {c2}
rbias ibias vdd 100k
.ends miller
