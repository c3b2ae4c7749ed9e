* Linear amplifier with the core's ports, a known common-mode gain, gain from VDD and input noise, for testing the stretch benches
* The input pair's transconductances differ by delta, so Adm / Acm = 1 / delta, and VDD reaches N1 through gsup, so
* Adm / Avdd = gm1 / gsup. RIN in series with INP carries no current and sets the input noise (sqrt(4kT RIN)).
.subckt miller inp inn out ibias vdd vss trim0 trim1 trim2 trim3
.param gm1=1m delta=1m gsup=1u rin=10k r1=100k c1=1.5915n gm2=100m r2=1k c2=4.3p
rin inp gate {rin}
g1p 0 n1 gate 0 {gm1*(1+delta/2)}
g1n n1 0 inn 0 {gm1*(1-delta/2)}
gsup 0 n1 vdd 0 {gsup}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 out n1 0 {gm2}
r2 out 0 {r2}
c2 out 0 {c2}
rbias ibias vdd 100k
.ends miller
