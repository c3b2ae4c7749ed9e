# Known misses

- `test_layout.py::test_rows_share_a_centroid_odd`: an odd number of units per side (1, 3, 5) can't be split evenly between the two rows, so M1/M2 or M3/M4 then share a centroid in x but not in y.
- `test_layout.py::test_bent_rc_is_drawn`: the core layout draws RC as one straight rppd and refuses a design point that gives RC bends, because the routing of N2 and NZ expects one head at the bottom of the body and one at the top.
- `test_gmid_walk.py::test_loop_gbw_against_the_bench` (tt with CL 1 pF, ss with CL 1 pF and 10 pF): on the walk's point with the trim DAC the loop model reads the GBW 3.07% to 3.17% high against the loop bench, past the plan's 3% goal. tt with CL 10 pF (2.98%), ff with CL 1 pF (2.99%) and ff with CL 10 pF (2.88%) pass, the first two by a hair since the walk settles in fewer passes. gm1 alone is 1.6% high at tt. The line of the bias reference (OUT drives IBIAS through Cgd6) takes 2.2% of the GBW, which the loop model leaves out (doc/verify.md).
- `test_mirror_pole.py::test_mirror_pole_within_the_goal` (tt and sf_hot): the loop model puts the mirror pole 20% under the pole fitted to N1 in simulation (89.7 MHz against 111.9 MHz at tt), past the 10% goal. Its cm subtracts 2 cgd3 for the diode where the node has cgd3 + cdg3, which leaves 133 fF (13% of cm) too much at tt, and the tables give the drain of M1 35 fF more than the drawn units have. The tables carry no cdg, so corners.py can't take the partition yet.
