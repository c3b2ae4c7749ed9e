# Known misses

- `test_layout.py::test_rows_share_a_centroid_odd`: an odd number of units per side (1, 3, 5) can't be split evenly between the two rows, so M1/M2 or M3/M4 then share a centroid in x but not in y.
- `test_layout.py::test_bent_rc_is_drawn`: the core layout draws RC as one straight rppd and refuses a design point that gives RC bends, because the routing of N2 and NZ expects one head at the bottom of the body and one at the top.
