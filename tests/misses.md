# Known misses

- `test_layout.py::test_rows_share_a_centroid_odd`: an odd number of units per side (1, 3, 5) can't be split evenly between the two rows, so M1/M2 or M3/M4 then share a centroid in x but not in y.
- `test_layout.py::test_bent_rc_is_drawn`: the core layout draws RC as one straight rppd and refuses a design point that gives RC bends, because the routing of N2 and NZ expects one head at the bottom of the body and one at the top.
- `test_gmid_walk.py::test_loop_phase_margin_against_the_bench[ff-1p]`: the loop model gives the gm/ID walk's point 92.40 deg of phase margin at ff with CL 1 pF, and the loop bench 90.27 deg, 2.13 deg off where the plan's goal is 2 deg (2.11 deg on the point of the 10% GBW margin).
- `test_gmid_walk.py::test_loop_gbw_against_the_bench` (tt, ss and ff, CL 1 pF and 10 pF): the loop model reads the GBW of the walk's point 3.2% to 3.4% high against the loop bench, past the plan's 3% goal; it read 2.8% to 2.9% high on the point of the 10% GBW margin. gm1 alone is 1.3% to 1.6% high, and the rest is not found.
