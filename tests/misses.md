# Known misses

- `test_layout.py::test_rows_share_a_centroid_odd`: an odd number of units per side (1, 3, 5) can't be split evenly between the two rows, so M1/M2 or M3/M4 then share a centroid in x but not in y.
- `test_layout.py::test_bent_rc_is_drawn`: the core layout draws RC as one straight rppd and refuses a design point that gives RC bends, because the routing of N2 and NZ expects one head at the bottom of the body and one at the top.
- `test_gmid_walk.py::test_loop_gbw_against_the_bench` (tt and ss with CL 1 pF and 10 pF, ff with CL 1 pF): on the walk's point with the trim DAC the loop model reads the GBW 3.0% to 3.2% high against the loop bench, past the plan's 3% goal. ff with CL 10 pF reads 2.9% high and passes. gm1 alone is 1.6% high at tt, and the rest is not found.
