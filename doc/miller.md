# Miller op-amp core

The core is the two-stage Miller op-amp of the reference lecture (Opamp Design Process, slides 5 to 10) on the thick-oxide devices of IHP SG13G2 at 3.0 V to 3.3 V. A PMOS pair (M1, M2) with an NMOS mirror load (M3, M4) drives an NMOS common-source second stage (M5) with a PMOS current source (M6). The tail source M7 and the second-stage source M6 mirror the bias diode M8, which carries the 10 uA reference drawn out of IBIAS. CC is the Miller capacitor with its bottom plate on OUT, and RC is the nulling resistor between the first-stage output and the top plate of CC.

| net | function |
|---|---|
| INP, INN | inputs, gates of M2 and M1 |
| OUT | output, drain of M5 and M6, up to 10 pF |
| IBIAS | gate and drain of M8, 10 uA drawn out by the bench |
| VDD, VSS | 3.0 V to 3.3 V, ground (the only substrate tie) |
| TAIL | sources of the pair, drain of M7 |
| N1 | drain of M1, diode M3 and the gate of M4 |
| N2 | first-stage output, drains of M2 and M4, gate of M5 |
| NZ | between RC and the top plate of CC |

## Hand design point

Until the gm/ID walk exists, the design point is typed by hand in specs/miller-hand.toml. Every number comes from single-device DC sweeps of a 10 um wide device in ngspice (cornerMOShv.lib, the kit's .spiceinit), each at the temperature and supply of a locked corner: mos_tt at 27 C and 3.3 V (tt), mos_ss at 125 C and 3.0 V (ss and ss_bcs), mos_ff at -40 C and 3.3 V (ff) and at 125 C and 3.0 V (ff_hot), and mos_sf at 125 C and 3.3 V (sf_hot). The sweeps, the RC rule and the arithmetic below are in specs/hand/sweep.py (`make hand`).

| device | kind | W (um) | L (um) | fingers | units | role |
|---|---|---|---|---|---|---|
| M1, M2 | sg13_hv_pmos | 420 | 0.7 | 24 | 12 | input pair, 65 uA each |
| M3, M4 | sg13_hv_nmos | 120 | 2.0 | 8 | 4 | mirror load |
| M5 | sg13_hv_nmos | 272 | 0.8 | 32 | 8 | second stage, 300 uA |
| M6 | sg13_hv_pmos | 360 | 1.0 | 60 | 30 | second-stage source |
| M7 | sg13_hv_pmos | 156 | 1.0 | 26 | 13 | tail source |
| M8 | sg13_hv_pmos | 12 | 1.0 | 2 | 1 | bias diode, 10 uA |
| CC | cap_cmim | 57.7 x 57.7 | | | 2 | 10.0 pF |
| RC | rppd | 4.0 | 6.4 | | 1 | 432 ohm at tt, 397 ohm at bcs and 125 C |

The steps, in the order they were taken:

- Currents. M6, M7 and M8 are built from one PMOS unit (12 um, L = 1 um, ng = 2) that carries 10 uA, so I0 is 13 units (130 uA) and I5 is 30 units (300 uA). The core draws 442 uA from VDD with IBIAS included, which leaves 58 uA of the 500 uA limit for the trim DAC.
- gm1 (review R1). At ss the crossover must stay above 10 MHz with 10% margin while CC is at its wcs value (11 pF) and the second pole lowers the crossover to about 0.93 of gm1/CC. That asks for gm1 of at least 2 pi x 11 MHz x 11 pF / 0.93 = 0.82 mS, or gm/ID of 12.6 at 65 uA. The pair is swept with its real source-bulk voltage (bulk at VDD, common mode at VDD/2, iterated with the found VSG). At L = 0.7 um and W = 420 um (24 fingers per side, the most that review R6 allows) it reaches gm/ID 13.1 and gm1 0.85 mS at ss.
- Mirror. M3 and M4 are long (2 um) and run at low gm/ID (10.8 at tt), because their offset term is scaled by gm3/gm1.
- M5 (review R3). M5 is short (0.8 um) to keep C1 small. Its width makes VGS5 equal VGS3 at tt, so 300 uA at the mirror's gate voltage (0.729 V) gives W = 272 um. The first-stage output then sits at the mirror voltage and the systematic offset stays near zero.
- CC. CC = CL = 10 pF, made of two cmim units of 5.0 pF (1.5 fF/um2 and 40 aF/um of edge).
- RC (review R8, R9). A nulling resistor under 1/gm5 puts the zero of RC and CC in the right half-plane. gm5 is lowest when hot (1/gm5 is 330 ohm at mos_ss, 125 C and 3.0 V), and the rppd is lowest at its bcs section, so RC at bcs and 125 C, heads included, must be at least the largest 1/gm5 of the locked corners. We give that rule 20% margin, because pre_layout=0 and the crossings both take phase margin where the rule is tightest. RC at bcs and 125 C is therefore 397 ohm, 432 ohm typical, an rppd of 4.0 um by 6.4 um (1.6 squares of 260 ohm plus 17.5 ohm of heads).
- Offset (review R7). The kit draws, per instance, a threshold sigma of 4.5 mV um (PMOS) and 7 mV um (NMOS) over the root of the instance's area, a current-factor sigma of 0.4% um and 0.5% um, and 3 nm of width and length. A pair has root 2 times each device's draw, and units of one device average their draws. The mirror terms are scaled by gm3/gm1. The current change that a 3 nm width or length draw causes in one unit is simulated at the unit's own bias, not scaled from W/L, because a length draw also moves the threshold. At L = 0.5 um a 3 nm longer PMOS unit carries 1.9% less current at gm/ID 16.5, three times the 0.6% of W/L scaling.

| corner | T (C) | VDD (V) | VSG1 (V) | VSB1 (V) | gm1/ID | gm1 (mS) | VGS3 (V) | gm3/ID | I5 at VGS3 (uA) | VGS5 (V) | gm5/ID | gm5 (mS) | VSG8 (V) | gm8/ID |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 3.3 | 0.954 | 0.696 | 16.45 | 1.069 | 0.729 | 10.80 | 300 | 0.729 | 12.58 | 3.78 | 0.864 | 7.72 |
| ss | 125 | 3 | 0.886 | 0.614 | 13.12 | 0.853 | 0.702 | 8.77 | 263 | 0.714 | 10.10 | 3.03 | 0.836 | 6.23 |
| ff | -40 | 3.3 | 0.949 | 0.701 | 19.56 | 1.271 | 0.721 | 12.35 | 340 | 0.712 | 14.52 | 4.36 | 0.850 | 9.09 |
| ss_bcs | 125 | 3 | 0.886 | 0.614 | 13.12 | 0.853 | 0.702 | 8.77 | 263 | 0.714 | 10.10 | 3.03 | 0.836 | 6.23 |
| ff_hot | 125 | 3 | 0.791 | 0.709 | 13.61 | 0.885 | 0.606 | 9.15 | 276 | 0.613 | 10.49 | 3.15 | 0.724 | 6.51 |
| sf_hot | 125 | 3.3 | 0.851 | 0.799 | 13.53 | 0.880 | 0.678 | 8.86 | 271 | 0.688 | 10.21 | 3.06 | 0.752 | 6.44 |

| corner | resistor | 1/gm5 (ohm) | RC (ohm) | RC gm5 | zero |
|---|---|---|---|---|---|
| tt | res_typ, 27 C | 265 | 432 | 1.63 | left half-plane |
| ss | res_wcs, 125 C | 330 | 481 | 1.46 | left half-plane |
| ff | res_bcs, -40 C | 230 | 388 | 1.69 | left half-plane |
| ss_bcs | res_bcs, 125 C | 330 | 397 | 1.20 | left half-plane |
| ff_hot | res_bcs, 125 C | 318 | 397 | 1.25 | left half-plane |
| sf_hot | res_bcs, 125 C | 327 | 397 | 1.21 | left half-plane |

RC is simulated as the rppd PCell model at each corner's resistor section and temperature, heads included. The rule compares RC at bcs and 125 C (397 ohm) with the largest 1/gm5 (330 ohm, at ss and ss_bcs) and holds with 16.8% margin. The sweep stops with an error when the rule fails, as it does for the first point's RC of 264 ohm (36.3% short). The rule needs at least 360 ohm typical, and 1.2 times that is 431 ohm.

| offset term at tt | sigma (mV) |
|---|---|
| pair threshold | 0.371 |
| pair current factor | 0.020 |
| pair length | 0.219 |
| pair width | 0.002 |
| mirror threshold | 0.420 |
| mirror current factor | 0.028 |
| mirror length | 0.047 |
| mirror width | 0.004 |
| total | 0.605 |

The three tables were printed by `make hand` at commit 13a7504. The designed sigma of 0.61 mV is below the 0.8 mV that the 1 mV row needs for a 40-sample sigma.

The predictions in the design point (gm1 and gm5 at each corner, the first-order GBW 0.93 gm1/(2 pi CC) with CC at the corner's cap section, the offset sigma) are these figures. `tests/test_hand_point.py` holds them to second simulations:

| test | holds | against |
|---|---|---|
| test_gm_of_the_hand_point_in_the_whole_core | gm1 and gm5 within 5% at every locked corner | an operating point of the whole core in a unity-gain follower |
| test_gm5_against_a_single_device_run | gm5 within 3% at tt and ss (3.78 and 3.03 mS against 3.783 and 3.032 mS) | M5 alone at I5 and VDS = VDD/2 |
| test_gbw_at_ss_has_the_margin_of_review_r1 | GBW at ss of at least 11 MHz | the simulated gm1 and the wcs CC |
| test_rc_rule_against_the_whole_core | the rule with at least 10% margin at ss_bcs, ff_hot and sf_hot | the drawn rppd at bcs and 125 C and 1/gm5 of the whole core |
| test_vgs5_follows_vgs3 | VGS5 within 20 mV of VGS3 at every locked corner | the follower's operating point |
| test_offset_sigma_against_monte_carlo | the offset sigma within 10% | 200 mismatch samples of the whole core at tt (mos_tt_mismatch, seeds 1001 to 1200) |

### Schematic-level check

Before layout, the hand point was simulated at schematic level in the large RF and CF open-loop bench (Opamp Design Process, slide 13; RF 1 GOhm, CF 1 F, input at VDD/2). The unity crossing and phase of this open-loop gain are only a first look at the loop. The loop rows are judged after extraction with the loop-gain probe.

| corner | CL | gain (dB) | unity (MHz) | phase margin (deg) | IDD (uA) | tail (V) |
|---|---|---|---|---|---|---|
| tt | 10pF | 83.5 | 15.73 | 74.5 | 442 | 2.607 |
| tt | 1pF | 83.5 | 16.32 | 88.2 | 442 | 2.607 |
| ss | 10pF | 83.2 | 11.45 | 74.7 | 442 | 2.385 |
| ss | 1pF | 83.2 | 11.80 | 87.0 | 442 | 2.385 |
| ff | 10pF | 83.5 | 20.50 | 71.7 | 442 | 2.601 |
| ff | 1pF | 83.5 | 21.46 | 87.2 | 442 | 2.601 |
| ss_bcs | 10pF | 83.2 | 13.62 | 66.8 | 442 | 2.385 |
| ss_bcs | 1pF | 83.2 | 14.23 | 81.2 | 442 | 2.385 |
| ff_hot | 10pF | 82.6 | 14.14 | 67.1 | 443 | 2.296 |
| ff_hot | 1pF | 82.6 | 14.77 | 81.5 | 443 | 2.296 |
| sf_hot | 10pF | 83.1 | 14.06 | 66.5 | 443 | 2.510 |
| sf_hot | 1pF | 83.1 | 14.71 | 81.2 | 443 | 2.510 |

The table was printed by `make netlist && .venv/bin/python specs/hand/openloop.py` at commit 13a7504. The smallest phase margins are at the three hot corners with bcs passives and 10 pF, where gm5 is low and the rppd fast, so the zero sits nearest the crossing.

## Central cells

The input pair and the mirror load are drawn by `bugsizer layout build/miller` from the design point with KLayout Python and the kit's SG13_dev PCells (pmosHV, nmosHV, ntap1, ptap1). The netlist writer reads the same design point on its own, so LVS compares two paths from the same numbers. Each unit is one PCell instance with the unit's width, length and ng, and the wiring (poly heads, contacts, Metal1 to Metal3 and vias) is our own.

| cell | devices | row 1 | row 2 | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|
| miller_pair | M1 (A), M2 (B), 12 units each, pmosHV 35 um, 0.7 um, ng 2 | D ABBAAB D, tap, D BAABBA D | D BAABBA D, tap, D ABBAAB D | 60.90 x 50.24 | 3059.6 | 242.6 |
| miller_mirror | M3 (A), M4 (B), 4 units each, nmosHV 30 um, 2 um, ng 2 | D ABBA D | D BAAB D | 40.86 x 42.80 | 1748.8 | 98.9 |

- Row 2 is row 1 with the sides exchanged, so both sides have the same centroid in x and y. The second row faces the first, gates outwards. A tap column (ntap1, tied to VDD) splits the pair's rows in the middle, because the rows are longer than 40 um.
- A dummy unit (D) closes each end of every row, with every terminal tied to the ring's supply.
- The gates connect through poly heads and contacts to Metal2 tracks in the outer channels. Sources and drains meet on Metal2 tracks in the middle channel, and Metal3 spines join each net's tracks. Each row gives its nearer tracks to a different side, so both sides see the same mix of short and long connections.
- The pair sits in one NWell inside a closed ntap1 ring tied to VDD, and the mirror inside a closed ptap1 ring tied to VSS. The ring is four tap strips 1 um wide (rule NBL.a) that abut into one ring, with Metal1 over it. One ThickGateOx shape covers each cell.
- Ports are labelled in the top cell with a pin shape on their own metal: INP and INN on Metal3 at the bottom edge, N1 and N2 on Metal3 at the top edge, TAIL on Metal2 at the left edge, VDD and VSS on Metal1 at the ring.
- Where an Activ would lie more than 20 um from the ring (rules LU.a and LU.b), the generator adds tap rows between pairs of device rows, then tap columns, and refuses only a unit too wide for any tap to reach. An odd number of units per side can't be split evenly between the rows, and the sides then share a centroid in x only (listed in tests/misses.md).

![miller_pair](miller_pair.png)

![miller_mirror](miller_mirror.png)

The pictures were drawn by `make pictures` (`klayout -zz -r doc/render_layout.py`), the mirror at commit 67cfc86 and the pair at commit e5eec12. The areas and wiring capacitances are those that `signoff run signoff/miller.toml` printed at commit e5eec12 (the sizes are the bounding boxes of the GDS written by the same build): drc, lvs and pex passed on both cells, with 24 devices and 6 ports matched in the pair and 8 devices and 3 ports in the mirror. The wiring capacitance is Magic's, without wire resistance (`parasitics = "c"`). Density and antenna rules are not run on these cells.

The pytest cases in tests/test_layout.py read the GDS back and check the count and parameters of every PCell, the dummies at the row ends, the ring closed around every device, a pin on its own metal for every port, and the common centroid of the two sides taken from the wiring.

## Core layout

`bugsizer layout build/miller` also writes the whole core (build/miller/miller.gds, top cell `miller`, 126.02 um x 156.44 um), with the two central cells placed as subcells.

| block | contents | lower left (um) | size (um) |
|---|---|---|---|
| sources | M6, M7, M8: 4 rows of 11 units of the 12 um unit, dummies at the row ends, a tap row in the middle, in an ntap1 ring tied to VDD | (0, 0) | 62.12 x 52.2 |
| driver | M5: 8 units with dummies, in a ptap1 ring tied to VSS | (1.32, 54.7) | 45.62 x 27.98 |
| RC | one rppd, 4.0 um x 6.4 um, over the substrate | (48.14, 54.7) | 4.4 x 7.62 |
| miller_pair | mirrored in x | (65.12, 0) | 60.90 x 50.24 |
| miller_mirror | turned by 180 deg | (66.44, 52.74) | 40.86 x 42.8 |
| CC | two cmim units of 57.7 um side by side, bottom plates (Metal5) on OUT, top plates through Vmim and TopMetal1 on NZ | (0, 97.54) | 117.8 x 58.9 |

- M6 has its centroid exactly at the centre of the source array, M7 is 0.46 um off in y and M8 5.94 um off in y, as near as an odd count and a single unit allow. All three are centred in x.
- Routing uses Metal1 to Metal4, with vias up to the cmim plates. OUT, VDD and VSS are 3 um wide. N2 runs in the gaps between the pair, the mirror and M5, where RC's lower head joins it, and NZ rises from RC's upper head on Metal4 to the top plates.
- RC is drawn straight, as one rppd PCell. A bent RC (bends in the design point) is refused by the layout generator and listed in tests/misses.md.
- INP, INN, IBIAS and VDD have their pins on the bottom edge, OUT and VSS on the left edge, each with a pin shape and a text on its own metal in the top cell. VSS is the only substrate tie: only the ptap1 rings and tap rows touch the substrate.

![miller](miller.png)

The picture was drawn by `make pictures` at commit 13a7504. `signoff run signoff/miller.toml` passes drc, lvs (87 devices and 6 ports match) and pex on the core. The core's area is 19715 um2. Magic extracts 732 fF of wiring capacitance and, with `parasitics = "rc"` on the core, 1425 wiring resistors. Of the capacitance, N2 carries 133 fF (55 fF to VSS, 25 fF to TAIL, 24 fF to N1, 12 fF to INP, 8 fF to OUT), NZ 25 fF (16 fF to VSS, 8 fF to OUT, which only adds to CC) and OUT 183 fF. These wiring figures were summed from the netlist of the pex check of `.ci/run` at commit 13a7504 (build/signoff/miller/netlists/miller.spice), and their total equals the run's wiring figure.

## Benches

The benches are plain ngspice decks in benches/. Each has a title line, instantiates the core as `xdut inp inn out ibias vdd 0 miller`, takes `{vdd}`, `{ibias}` and `{cload}` from `signoff`, and prints its figures as `name = value`. The reference current is drawn out of IBIAS to ground, so it is supplied from VDD through M8 and counted in the supply current.

| bench | circuit | figures |
|---|---|---|
| loop | unity-gain follower broken between OUT and INN by the loop-gain probe of Tian (a series voltage source and a shunt current source, two AC runs) | gbw_mhz (unity crossing of the loop gain), pm_deg, loop_gain_db |
| openloop | RF 1 GOhm from OUT to INN and CF 1 F to ground close the loop at DC only (Opamp Design Process, slide 13) | gain_db at 1 Hz, unity_mhz and open_pm_deg of the open-loop gain |
| supply | follower with INP at VDD/2 and CL 10 pF, then VDD and the reference ramped from 0 in 5 us | idd_ua at the operating point, startup_us (last rising crossing of 99% of the final output), out_error_mv and bias_error_mv (settled values at 60 us against the operating point) |

The two AC runs of the loop bench give Tv = -v(OUT)/v(INN) under voltage injection and Ti = iy/(1 - iy) under current injection, where iy is the part of the injected current that flows on towards OUT. They are combined as T = (Tv Ti - 1)/(Tv + Ti + 2), multiplied out because Ti is infinite when INN draws no current. Both benches judge the last falling 0 dB crossing, because a resonance past the first crossing can lift the loop over 0 dB again. Both read the phase at 1 Hz first, where a negative-feedback loop lies near 0 deg (-0.04 to -0.07 deg on the core), and print no figure past 90 deg, only an error line, so a loop with swapped inputs fails instead of reading 234 deg of margin.

tests/test_benches.py holds the benches to hand calculations on linear models with the core's ports:

| model | what it tests | held |
|---|---|---|
| tests/cases/two_pole_amp.spice | the crossing, margin and gain, also near instability (6 deg) | crossing within 0.5%, margin within 0.2 deg, gain within 0.05 dB |
| tests/cases/resonant_amp.spice, a Q 8 resonance at 30 MHz | the last crossing (33.6 MHz, -73.2 deg) and not the first (11.8 MHz, 82.5 deg) | crossing within 0.5%, margin within 0.5 deg |
| tests/cases/loaded_inn_amp.spice, 2 kOhm and 5 pF on INN | the current injection: the voltage-only ratio -v(OUT)/v(INN) reads 8.49 MHz and 103 deg against 6.43 MHz and 74.5 deg at 1 pF | as the two-pole model |
| two_pole_amp.spice with its inputs swapped | the sense guard | the run fails and prints no figure |

A loop with no unity crossing fails the run. On the core at tt, the phase margin of the open-loop bench is held within 3 deg of the loop bench, and the supply current within 3% of the sum of IBIAS, I0 and I5.

## Results after extraction

`signoff run signoff/miller.toml` judges every row on the netlist that its pex check extracts from the core's layout (Magic, wiring capacitance and wire resistance). These are the figures of `make signoff` in `.ci/run` on a clean clone at commit 13a7504.

| row | limit | tt | ss | ff | ss_bcs | ff_hot | sf_hot |
|---|---|---|---|---|---|---|---|
| gbw (MHz), CL 10 pF | at least 10 | 15.66 | 11.40 | 20.36 | 13.53 | 14.05 | 13.96 |
| phase_margin (deg), CL 10 pF | at least 60 | 73.47 | 73.82 | 70.51 | 65.67 | 66.01 | 65.38 |
| phase_margin (deg), CL 1 pF | at least 60 | 87.56 | 86.47 | 86.40 | 80.35 | 80.74 | 80.33 |
| dc_gain (dB) | at least 66 | 83.50 | 83.18 | 83.44 | 83.18 | 82.60 | 83.12 |
| supply_current (uA) | at most 500 | 442.5 | 441.8 | 442.8 | 441.8 | 442.8 | 443.1 |

Every row of the four is met at every corner, and the design targets of at least 62 deg and 11 MHz hold too. The binding figures and where their margin went:

- Phase margin, 65.38 deg at sf_hot with 10 pF (5.4 deg over the limit). The three hot corners with bcs passives lie within 0.7 deg of each other and 4.5 to 8.4 deg under the other three, because there the rppd is fastest and gm5 slowest. With the rule's 20% margin on RC the margin is 5.4 deg, of which pre_layout=0 hides 1.4 deg (below).
- GBW, 11.40 MHz at ss (14% over). It is set by gm1 at 125 C and CC at wcs (review R1), and pre_layout=0 hides 1.7% of it.
- DC gain, 82.60 dB at ff_hot (16.6 dB over), and the supply current, 443.1 uA at sf_hot (57 uA under).

The offset rows wait for the trim DAC, and the stretch rows have no benches yet.

Extraction without wire resistance (`parasitics = "c"`) was run once on the same design, with the cell's parasitics line removed, by `signoff run signoff/miller.toml --only drawn,spec` in a scratch copy at commit 9c48e43. At sf_hot the wire resistance costs 0.21 deg of phase margin and 0.2% of GBW (the "rc" column is the run of `.ci/run` above):

| figure at sf_hot | "c" | "rc" |
|---|---|---|
| gbw (MHz), CL 10 pF | 13.99 | 13.96 |
| phase_margin (deg), CL 10 pF | 65.60 | 65.38 |
| phase_margin (deg), CL 1 pF | 80.19 | 80.33 |
| dc_gain (dB) | 83.14 | 83.12 |
| supply_current (uA) | 442.9 | 443.1 |

![loop gain at tt](miller_loop_tt.png)

The Bode plot is the loop bench at tt with 10 pF on the extracted netlist of the same build, drawn by `.venv/bin/python doc/plot_loop.py build/signoff/miller/netlists/miller.spice doc/miller_loop_tt.png` after `.ci/run` at commit 13a7504. The first pole sits near 1 kHz (15.7 MHz over a DC loop gain of 83.5 dB) and the loop gain falls at 20 dB per decade to the crossing. The phase turns down past the crossing, where the second pole and the mirror doublet lie, and the left half-plane zero of RC and CC holds it near -107 deg at the crossing.

![start-up](miller_startup.png)

The supply bench ramps VDD and the reference from 0 in 5 us. At every corner the bias (VDD minus IBIAS) follows the reference current up and settles when the ramp ends. OUT rises once VDD passes about 1 V, dips by about 0.1 V near 1.7 us while the second stage takes over, then follows INP and settles at the end of the ramp. At 60 us the output is within 1 uV of the operating point, and the bias within 0.1 uV. The picture was drawn by `.venv/bin/python doc/plot_startup.py doc/miller_startup.png` from the runs of `.ci/run` at commit 13a7504.

### pre_layout check

The extracted netlist carries pre_layout=0 on every MOS instance. In the kit's HV models that shortens the overlap length (lov, by 10 nm on the NMOS and 24 nm on the PMOS) and, on the PMOS, the charge length (dlq, by 100 nm), because the extraction is expected to add the gate-to-contact capacitance. The design review found that Magic adds about 10 fF of the roughly 100 fF per side of the pair back, so the figures after extraction read high (design review R10). `make signoff` therefore runs our own check after `signoff run`: `bugsizer prelayout` reads the netlist that the pex check wrote, sets pre_layout=1 on every MOS instance (240 of them, a count the check prints and refuses to find zero), runs the loop bench at every locked corner with CL 1 pF and 10 pF, and holds the gbw and phase_margin rows to the specification's limits. It fails CI when a figure misses and when the netlist is missing. The 'tool:' row check:pre-layout in signoff/pending records why it stands in.

The loop bench in three forms, printed by `.venv/bin/python doc/figures.py` after `.ci/run` and `signoff sim signoff/miller.toml loop --schematic` at commit 13a7504:

| loop | gbw_mhz schematic | gbw_mhz extracted | gbw_mhz pre_layout=1 | pm_deg schematic | pm_deg extracted | pm_deg pre_layout=1 | loop_gain_db schematic | loop_gain_db extracted | loop_gain_db pre_layout=1 |
|---|---|---|---|---|---|---|---|---|---|
| tt, CL 10p | 15.64 | 15.66 | 15.38 | 73.85 | 73.47 | 71.99 | 83.52 | 83.5 | 83.5 |
| tt, CL 1p | 16.28 | 16.36 | 16.07 | 87.35 | 87.56 | 85.77 | 83.52 | 83.5 | 83.5 |
| ss, CL 10p | 11.38 | 11.4 | 11.21 | 74.15 | 73.82 | 72.54 | 83.21 | 83.18 | 83.18 |
| ss, CL 1p | 11.77 | 11.82 | 11.63 | 86.34 | 86.47 | 84.91 | 83.21 | 83.18 | 83.18 |
| ff, CL 10p | 20.34 | 20.36 | 19.94 | 70.96 | 70.51 | 68.85 | 83.47 | 83.44 | 83.44 |
| ff, CL 1p | 21.39 | 21.51 | 21.08 | 86.13 | 86.4 | 84.32 | 83.47 | 83.44 | 83.44 |
| ss_bcs, CL 10p | 13.52 | 13.53 | 13.27 | 66.13 | 65.67 | 64.33 | 83.21 | 83.18 | 83.18 |
| ss_bcs, CL 1p | 14.18 | 14.23 | 13.97 | 80.31 | 80.35 | 78.65 | 83.21 | 83.18 | 83.18 |
| ff_hot, CL 10p | 14.03 | 14.05 | 13.78 | 66.4 | 66.01 | 64.59 | 82.62 | 82.6 | 82.6 |
| ff_hot, CL 1p | 14.72 | 14.78 | 14.51 | 80.61 | 80.74 | 78.96 | 82.62 | 82.6 | 82.6 |
| sf_hot, CL 10p | 13.95 | 13.96 | 13.69 | 65.81 | 65.38 | 63.99 | 83.14 | 83.12 | 83.12 |
| sf_hot, CL 1p | 14.66 | 14.72 | 14.44 | 80.24 | 80.33 | 78.55 | 83.14 | 83.12 | 83.12 |

With the flag restored the worst figures are 63.99 deg at sf_hot and 11.21 MHz at ss, 4.0 deg and 12% over the limits.

### Schematic against extracted

Each bench was also run at schematic level at every corner with `signoff sim signoff/miller.toml BENCH --schematic`. The tables were printed by the same script after the same runs.

| openloop | gain_db schematic | gain_db extracted | unity_mhz schematic | unity_mhz extracted | open_pm_deg schematic | open_pm_deg extracted |
|---|---|---|---|---|---|---|
| tt, CL 10p | 83.52 | 83.5 | 15.73 | 15.72 | 74.5 | 74.08 |
| ss, CL 10p | 83.21 | 83.18 | 11.45 | 11.45 | 74.7 | 74.33 |
| ff, CL 10p | 83.47 | 83.44 | 20.5 | 20.46 | 71.73 | 71.24 |
| ss_bcs, CL 10p | 83.21 | 83.18 | 13.62 | 13.59 | 66.76 | 66.28 |
| ff_hot, CL 10p | 82.62 | 82.6 | 14.14 | 14.11 | 67.05 | 66.63 |
| sf_hot, CL 10p | 83.14 | 83.12 | 14.06 | 14.03 | 66.45 | 66 |

| supply | idd_ua schematic | idd_ua extracted | startup_us schematic | startup_us extracted | out_error_mv schematic | out_error_mv extracted | bias_error_mv schematic | bias_error_mv extracted |
|---|---|---|---|---|---|---|---|---|
| tt | 442.1 | 442.5 | 4.959 | 4.959 | -0.0004872 | -0.0001157 | 7.215e-06 | -8.933e-06 |
| ss | 441.6 | 441.8 | 4.963 | 4.963 | 0.0001476 | 0.0003144 | 2.105e-05 | -1.981e-05 |
| ff | 442.4 | 442.8 | 4.957 | 4.957 | 0.0001691 | -0.0002911 | 1.296e-05 | 2.944e-05 |
| ss_bcs | 441.6 | 441.8 | 4.96 | 4.96 | 0.0001697 | 0.00064 | 2.105e-05 | -1.982e-05 |
| ff_hot | 442.5 | 442.8 | 4.96 | 4.96 | -0.0003742 | 1.963e-05 | -3.347e-05 | -3.876e-05 |
| sf_hot | 442.9 | 443.1 | 4.96 | 4.96 | 0.0003827 | 0.0001181 | 2.038e-06 | -1.902e-05 |

| figure | schematic to extracted | why |
|---|---|---|
| gbw_mhz, unity_mhz | -0.2% to +0.6% | Two effects of about 2% cancel. The wiring (732 fF, most of it on OUT, N1, N2 and TAIL) and the wire resistance lower the crossover by 1.2% to 2.0% (schematic against extracted with pre_layout=1), and pre_layout=0 removes overlap capacitance, which raises it again by 1.6% to 2.1%. |
| pm_deg, open_pm_deg | -0.5 to +0.3 deg | The wiring and wire resistance cost 1.4 to 2.1 deg at every corner, and pre_layout=0 gives 1.3 to 2.1 deg back. The extracted figure alone is therefore 1.3 to 2.1 deg optimistic, which the pre_layout check removes. |
| loop_gain_db, gain_db | -0.02 to -0.03 dB | Capacitance does not change the DC gain. The wire resistance lowers it slightly (the "c" extraction above kept the schematic's gain). |
| idd_ua, start-up figures | under 0.1% | The currents are set by the mirror ratios of unchanged devices (the wire resistance adds up to 0.4 uA), and the ramp is slow beside every time constant of the core. |

The open-loop bench and the loop-gain probe agree within 0.8 deg and 0.6% at every corner after extraction, which is the second simulation that tests/test_benches.py holds to 3 deg at tt.

## Corner crossings

doc/crossings.md holds the first pass of the corner-crossing study on this point: the loop, open-loop and supply benches after extraction at all 90 combinations of MOS section, supply, temperature and passives. Every combination meets the gbw, phase_margin, dc_gain and supply_current rows, and the worst is the locked corner sf_hot.

## gm5_factor on the hand point

The gm5_factor fault drops the factor 3 of the gm5 rule, and the walk then sizes gm5 for a second pole at the GBW, with RC three times as large. The fault entry comes with the gm/ID walk. Here the hand point was run that way (tests/cases/hand_gm5_third.toml: M5 and I5 a third, M6 10 units, RC 4.0 um by 19.71 um, 1.30 kOhm at tt) to check that the larger RC of the rule does not hide the fault. The design itself was not changed for it. `signoff run signoff/miller.toml --only drawn,spec` ran in a scratch copy at commit 9c48e43 with that point in place of specs/miller-hand.toml and cells/ rebuilt from it:

| figure | tt | ss | ff | ss_bcs | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| gbw (MHz), CL 10 pF | 14.46 | 10.29 | 18.85 | 11.44 | 11.92 | 11.78 |
| phase_margin (deg), CL 10 pF | 69.33 | 66.32 | 67.91 | **51.80** | **53.08** | **51.82** |
| phase_margin (deg), CL 1 pF | 101.84 | 95.66 | 102.42 | 80.71 | 82.37 | 81.11 |

The faulted core still misses the phase_margin row at the three hot corners with bcs passives (51.80 deg at ss_bcs with 10 pF, 8.2 deg under the limit), so the fault stays visible with the new rule, though only at the new locked corners: at tt, ss and ff it meets the row. `tests/test_hand_point.py::test_gm5_third_misses_the_phase_margin_when_hot` holds the same point under 55 deg at those three corners at schematic level (52.0 to 53.2 deg).

## Sign-off status

CI runs `make signoff`, which ends in `signoff run signoff/miller.toml` and our pre_layout check. drc, lvs and pex pass on the core and both central cells, and the gbw, phase_margin, dc_gain and supply_current rows are met at all six locked corners after extraction with wire resistance, so they are not on signoff/pending and fail CI if missed. The pre_layout check meets gbw and phase_margin at every locked corner. The run ends in SIGNOFF OPEN, because offset_sigma and residual_offset have no benches until the trim DAC exists.

`.ci/run` took 182 s of wall time on this machine (nproc 8), on a clean clone at commit 13a7504 with the shared folder beside it and an empty HOME. That includes the Python packages installed from PyPI, pytest (331 passed, 4 xfailed, 47 s), the 40 device tables (`make tables`), `make signoff` (spec check 47 s, drc 13 s, pex 12 s with wire resistance) and the pre_layout check.

## Earlier points

### Offset of the first point

The first hand point had the pair at L = 0.5 um and W = 300 um (20 fingers, 10 units per side) and a budget of 0.69 mV that scaled the length draw as W/L. 200 mismatch samples of that core gave 0.84 mV, above the 0.8 mV target, and a 40-sample run 0.81 mV. The difference is the threshold roll-off: at 0.5 um the 3 nm length draw moves the unit's current three times as much as W/L scaling says, and the pair's length term is 0.53 mV instead of 0.16 mV. The pair was lengthened to 0.7 um at the same W/L, which lowers both the length term (0.22 mV) and the threshold term (0.37 mV), and the budget now simulates the draws. The same 200-sample run gives 0.58 mV for this point, 4% under the budget of 0.61 mV. These runs were made with a scratch script before the test above was written, with the same deck and seeds.

### Trials of the schematic-level check

Three trials ran the open-loop bench from a scratch script before specs/hand/openloop.py was written, and a fourth is the first hand point, printed by the script at commit 7d6aeee. The fifth is the point before the RC rule, printed at commit e5eec12:

| trial | M1 | I0 (uA) | I5 (uA) | M5 | RC (ohm) | unity at ss, 10 pF (MHz) | phase margin at ff, 10 pF (deg) | VGS5 - VGS3 at ff (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | 280 at 0.5 um | 120 | 250 | 320 um at 1.0 um | not recorded | 10.64 | 62.2 | not printed |
| 2 | 300 at 0.5 um | 130 | 300 | 384 um at 1.0 um | not recorded | 11.52 | 63.2 | not printed |
| 3 | 300 at 0.5 um | 130 | 300 | 307 um at 0.8 um | not recorded | 11.55 | 65.5 | -16 |
| 4 (first point) | 300 at 0.5 um | 130 | 300 | 272 um at 0.8 um | 264 | 11.53 | 63.8 | -9 |
| 5 | 420 at 0.7 um | 130 | 300 | 272 um at 0.8 um | 264 | 11.35 | 62.6 | -9 |
| this point | 420 at 0.7 um | 130 | 300 | 272 um at 0.8 um | 432 | 11.45 | 71.7 | -9 |

Trial 3 had the best phase margin of the first four, but its M5 is wider than VGS5 = VGS3 allows, so the points keep the narrower M5 of review R3. The longer pair of trial 5 costs 1.2 deg at ff against trial 4 through the larger drain capacitance of M2 on N2, and gains 3.6 dB of gain. The RC of this point gains 9.1 deg at ff.

### RC = 1/gm5 at tt

Point 5 drew RC = 1/gm5 at tt (review R2), an rppd of 4.0 um by 3.8 um (264 ohm, 0.95 squares), and was signed off after extraction without wire resistance at tt, ss and ff (`make signoff` at commit e5eec12):

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| gbw (MHz), CL 10 pF | at least 10 | 15.44 | 11.31 | 20.00 |
| phase_margin (deg), CL 10 pF | at least 60 | 64.77 | 65.74 | 61.72 |
| phase_margin (deg), CL 1 pF | at least 60 | 77.78 | 77.61 | 76.22 |
| dc_gain (dB) | at least 66 | 83.52 | 83.21 | 83.47 |
| supply_current (uA) | at most 500 | 442.1 | 441.6 | 442.4 |

The loop bench at the corner crossings then found the phase margin under 60 deg with 10 pF where gm5 is low and the passives fast (review R8): 59.24 deg at mos_ss, bcs, 3.0 V, 125 C and 59.37 deg at mos_ff, bcs, 3.0 V, 125 C after extraction, and 58.76 deg at mos_sf, bcs, 3.3 V, 125 C, the worst of 180 combinations on the extracted netlist. There RC at its bcs, 125 C value (242 ohm) was 0.73 to 0.76 of 1/gm5, so the zero lay in the right half-plane. The same point with the three crossings locked failed the phase_margin row at sf_hot (58.76 deg, `signoff run` at commit 46c6043 with the new locked limits in place). That point also explained its small schematic-to-extracted differences by smaller drain junctions in the extracted fingers, which was wrong: the difference is the pre_layout flag set against the wiring, as the pre_layout check above shows.
