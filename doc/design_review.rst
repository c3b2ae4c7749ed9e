Design review findings
======================

The review of the plan found seven failing cases (R1 to R7), each fixed in the plan before any design work. A later review of the built hand point, after a run at the corner crossings, found three more (R8 to R10). This table names, for each finding, the test or run of this project that covers it. A finding whose test or run does not exist yet says "not built yet", and the pending row ``study:design-review`` stays open until none does.

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - id
     - fix
     - covered by
   * - R1
     - gm1 sized at ss with CC at wcs, the crossover factor and 10% margin
     - The gbw row of ``signoff run signoff/miller.toml`` at ss, after extraction with CC at its wcs value: 11.16 MHz on the walk's block (10.97 MHz in the pre_layout check) at commit 343428a, where the walk sizes for 15% because its loop model reads about 3% high; the hand point read 11.40 MHz at commit 13a7504. ``tests/test_hand_point.py::test_gbw_at_ss_has_the_margin_of_review_r1`` holds the hand point to 11 MHz at ss from the simulated gm1 and the wcs CC. ``tests/test_gmid_walk.py::test_gbw_at_ss_has_the_margin_of_review_r1`` holds the gm/ID walk's predicted GBW at ss to at least 11 MHz (11.50 MHz with the 15% margin), and ``test_loop_gbw_against_the_bench`` compares the loop model with the loop bench at tt, ss and ff (0.2% to 0.7% low since the loop model carries the gates of M1 on OUT and the bias line, doc/verify.md; 3.0% to 3.2% high before).
   * - R2
     - the walk writes the design point with FAILED hypotheses and exits 0; RC = 1/gm5 at tt, later replaced by the rule of R8 and R9
     - RC = 1/gm5 at tt was replaced by the rule of R8 and R9, which the rows below cover. ``tests/test_walk.py::test_gbw_just_past_a_hypothesis`` runs the square-law walk at a GBW 1% past the one at which a hypothesis fails: it prints FAILED, records it, writes a design point that loads, and exits 0 (and 1% short of it, nothing fails). The gm/ID walk prints every hypothesis at every locked corner with its margin, and all 57 hold on its own point (doc/sizing.md); tests/test_corners.py holds each kind of hypothesis just inside and just past its limit through the printed and recorded status. The gm5_factor fault entry (signoff/miller.toml) rebuilds the block from the walk with the factor of its gm5 rule dropped, and ``signoff run`` finds it at 47.53 deg at ss_bcs (faults PASS); ``tests/test_sized_block.py`` checks that the faulted walk prints FAILED on the compensation rule at every corner and still writes its design point.
   * - R3
     - M5 short with VGS5 = VGS3
     - The supply_current and phase_margin rows of ``signoff run signoff/miller.toml`` at every locked corner after extraction (at most 443.1 uA, at least 65.38 deg in ``.ci/run`` at commit 13a7504), and ``tests/test_hand_point.py::test_vgs5_follows_vgs3`` at every corner on the hand point (M5 at 0.8 um, M3 at 2 um). ``tests/test_gmid_walk.py::test_vgs5_follows_vgs3`` holds the gm/ID walk's point to 20 mV at every corner (at most 15.7 mV, at ss and ss_bcs).
   * - R4
     - stability judged by the phase margin of a loop model with the mirror doublet
     - The phase_margin row of ``signoff run signoff/miller.toml`` judges stability by the loop bench's phase margin, mirror doublet included, at every corner with CL 1 pF and 10 pF. The gm/ID walk's loop model (bugsizer/loop.py) has the mirror doublet with the diode's charge partition, the feedforward through cdg, RC, CC, Cgd5, the gates of M1 on OUT and the bias line, and the walk raises gm5 until it shows the limit and 4.5 deg at every corner and load; ``tests/test_loop.py`` holds it against a linear SPICE circuit of the same elements in the loop bench, and ``tests/test_gmid_walk.py::test_loop_phase_margin_against_the_bench`` against the walk's own core at tt, ss and ff (within 2 deg; 0.6 deg to 0.8 deg low with the terms of doc/verify.md, section The loop model with these terms). ``bugsizer verify`` sets the loop model's GBW and phase margin beside the loop bench at tt, ss and ff with both loads, and its second pole and zero beside a fit to the simulated response (doc/verify.md, ``make verify``, outside CI); ``tests/test_verify.py`` holds the fit to the exact roots of the small-signal core.
   * - R5
     - tables keyed by section, temperature and supply; VSB swept; wrong temperature refused
     - ``tests/test_tables.py::test_table_at_another_temperature_is_refused`` and ``test_table_at_another_supply_is_refused`` (a table asked for at another temperature or supply is refused), ``tests/test_characterise.py::test_section_at_two_conditions`` (mos_ff at -40 C and 3.3 V and at 125 C and 3.0 V gives two tables, and each corner finds its own), ``tests/test_tables.py::test_table_by_corner_name`` and ``test_corners_with_the_same_conditions_share_a_table`` (the lookup by corner name), ``tests/test_characterise.py::test_table_name_and_metadata`` (tables named and stamped by device, section, temperature and supply), ``tests/test_characterise.py::test_bad_input_writes_nothing`` (the corner nokit), ``tests/test_tables.py::test_garbled_file`` and ``test_missing_file``, and ``tests/test_tables.py::test_bias_just_outside_the_grid`` (VSB swept from 0 to 1.2 V, and a VSB off the grid refused). ``tests/test_gmid_walk.py::test_saturation_at_ss_against_the_follower`` holds the gm/ID walk's saturation figures at ss, 3.0 V and inputs of 1.5 V and 1.65 V, with the pair's real VSB, against the follower's operating point (every device within 30 mV, the VSB within 30 mV), and tests/test_corners.py has a case just past the 100 mV headroom.
   * - R6
     - at most 24 fingers per side in the input pair
     - ``tests/test_design.py::test_pair_finger_limit`` (24 accepted, 25 refused by the design point reader). The finger_narrowed fault entry is not built yet.
   * - R7
     - designed sigma at most 0.8 mV with pair coefficients and the width and length draws
     - ``tests/test_hand_point.py::test_offset_sigma_against_monte_carlo`` holds the hand budget (0.61 mV at tt, with the width and length draws simulated at each unit's bias) within 10% of 200 mismatch samples of the whole core. That test's first form, a scratch run, found the first hand point at 0.84 mV against a budget of 0.69 mV, and the pair was lengthened (design note, section Offset of the first point). ``tests/test_gmid_walk.py::test_offset_sigma_against_monte_carlo`` holds the gm/ID walk's sigma (0.751 mV) within 10% of 200 mismatch samples of its own core (0.782 mV). The offset_sigma row of ``signoff run signoff/miller.toml`` judges 40 mismatch samples at tt after extraction, at the trim register's reset code (0.623 mV at commit 90ec39e, design note, section Offset at the reset code).
   * - R8
     - the crossings ss_bcs, ff_hot and sf_hot locked; RC at bcs and 125 C at least the largest 1/gm5
     - The phase_margin row of ``signoff run signoff/miller.toml`` at all six locked corners after extraction with wire resistance (at least 65.38 deg, at sf_hot with CL 10 pF, in ``.ci/run`` at commit 13a7504). ``tests/test_hypotheses.py`` holds the rule itself: a case 1% past it fails, one just inside holds, the largest 1/gm5 is found in either order, and missing or garbled figures fail. The corner-crossing study (doc/crossings.md) ran the loop, open-loop and supply benches after extraction at all 90 combinations of section, supply, temperature and passives. The gm/ID walk prints the zero at every locked corner and the rule, with the rppd simulated at each corner's section and temperature (20% margin at ss_bcs on its own point).
   * - R9
     - RC of the hand point at least about 357 ohm typical; gm5 checked at tt and at mos_ss, 125 C; the gm5_factor fault measured again
     - ``tests/test_hand_point.py::test_gm5_against_a_single_device_run`` holds the hand point's gm5 within 3% of M5 alone at I5 and VDS = VDD/2 (3.783 mS at tt and 3.032 mS at ss against 3.78 and 3.03). ``test_rc_rule_against_the_whole_core`` holds the drawn rppd at bcs and 125 C (397 ohm) against 1/gm5 of the whole core at ss_bcs, ff_hot and sf_hot with at least 10% margin, and ``test_hand_sweep_refuses_an_rc_that_breaks_the_rule`` stops the hand sweep for the first point's RC. ``make hand`` prints RC and 1/gm5 at every locked corner. The hand point with gm5 divided by 3 and RC three times still misses the phase margin after extraction (51.80 deg at ss_bcs, design note). ``tests/test_gmid_walk.py::test_gm5_against_a_single_device_run`` holds the gm/ID walk's gm5 within 3% of M5 alone at tt and ss (under 0.1%). The gm5_factor fault entry fails spec:phase_margin on the faulted block (47.53 deg at ss_bcs after extraction, design note).
   * - R10
     - our own check of gbw and phase_margin on the extracted netlist with pre_layout=1 at every locked corner
     - ``make prelayout`` (``bugsizer prelayout``), run by ``make signoff`` in CI after ``signoff run``, at all six locked corners with CL 1 pF and 10 pF (at least 63.99 deg and 11.21 MHz in ``.ci/run`` at commit 13a7504), and the 'tool:' row ``check:pre-layout`` in signoff/pending. ``tests/test_prelayout.py`` holds it: only the flag of each MOS instance changes, a netlist without the flag is refused, a figure just past each limit fails, the worst corner is found in either order, a missing netlist fails, and the hand core with the first point's RC fails the phase margin.
   * - R16
     - residual read at 125 C and -40 C with the code held; the DAC's correction made to hold over temperature
     - not built yet: a code found at 27 C and held fails residual_offset_hot at 125 C (design note, Results after extraction)
