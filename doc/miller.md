# Miller op-amp core

The core is the two-stage Miller op-amp of the reference lecture (Opamp Design Process, slides 5 to 10) on the thick-oxide devices of IHP SG13G2 at 3.0 V to 3.3 V. A PMOS pair (M1, M2) with an NMOS mirror load (M3, M4) drives an NMOS common-source second stage (M5) with a PMOS current source (M6). The tail source M7 and the second-stage source M6 mirror the bias diode M8, which carries the 10 uA reference drawn out of IBIAS. CC is the Miller capacitor with its bottom plate on OUT, and RC is the nulling resistor between the first-stage output and the top plate of CC. A 4-bit current-steering DAC in the first-stage load trims the input offset (section Trim DAC).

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
| TRIM0 to TRIM3 | trim code, 3.3 V logic, TRIM3 the MSB |

## Design point

The design point is written by the gm/ID walk, `bugsizer size miller --spec specs/miller.toml --model gmid` (`make design`), from the device tables of every locked corner and the choices in specs/miller-gmid.toml. doc/sizing.md describes the walk, its hypotheses and its predictions. Nothing in the design point is typed by hand, and every fix below went into the walk.

| device | kind | W (um) | L (um) | fingers | units | role |
|---|---|---|---|---|---|---|
| M1, M2 | sg13_hv_pmos | 338.16 | 0.6 | 24 | 12 | input pair, 68 uA each |
| M3, M4 | sg13_hv_nmos | 76.24 | 2.0 | 8 | 4 | mirror load |
| M5 | sg13_hv_nmos | 159.52 | 0.8 | 16 | 4 | second stage, 309 uA |
| M6 | sg13_hv_pmos | 403.62 | 1.0 | 62 | 62 | second-stage source |
| M7 | sg13_hv_pmos | 175.77 | 1.0 | 27 | 27 | tail source, 136 uA |
| M8 | sg13_hv_pmos | 13.02 | 1.0 | 2 | 2 | bias diode, 10 uA |
| CC | cap_cmim | 57.68 x 57.68 | | | 2 | 10.0 pF |
| RC | rppd | 4.0 | 7.63 | | 1 | 513 ohm at tt |

The walk sizes the pair for the GBW at ss with CC at its wcs value and the crossover factor of its loop model (0.935), takes the shortest tabled length that gives the pair and the mirror the gate area of the offset optimum (0.6 um and 2 um), keeps M5 at 0.8 um with VGS5 = VGS3 at tt, sizes gm5 for a second pole of 2.5 times the GBW at every corner, checks that its loop model then shows the limit and 4.5 deg of phase margin at every corner and load (it does, so gm5 is not raised on this point), and draws RC 1.2 times the rule of design review R8 and R9. It settles in 7 passes. Its predictions are 11.50 MHz at ss, at least 65.55 deg of phase margin with CL 10 pF (sf_hot), 463.0 uA at sf_hot with the drawn mirrors and the DAC, and an offset sigma of 0.72 mV at tt.

### Attempts

Each attempt was built by `make design netlist layout cells` and judged by `signoff run signoff/miller.toml` and `make prelayout` on the sources named.

| attempt | change to the walk | gbw at ss, extracted (MHz) | with pre_layout=1 (MHz) | least phase margin, CL 10 pF (deg) | supply current (uA) |
|---|---|---|---|---|---|
| 1 | the walk of doc/sizing.md (10% GBW margin, pair 22 fingers in 11 units a side), sources of commit 6c41ace | 10.73 | 10.55 | 66.33 (sf_hot) | 433.0 |
| 2 | GBW margin 15%, sources of commit 261f380 | 11.16 | 10.97 | 66.25 (sf_hot) | 453.5 |
| 3 | an even number of units a side in the pair and the mirror, sources of commit 343428a | 11.16 | 10.97 | 66.16 (sf_hot) | 453.5 |
| 4 | the trim DAC (commit 90ec39e) and a loop model with the gates of M1 on OUT, the feedforward through cdg and the bias line, which no longer reads the GBW 3% high, sources of commit 67da90e | 11.55 | 11.36 | 65.41 (sf_hot) | 463.2 |

The first point met every row, but with 7% over the GBW limit at ss after extraction and 5.5% with the flag restored, because the loop model reads the GBW about 3% high and the extraction takes another 2%. The GBW margin was raised to 15%, which costs 20 uA. The first two points had 11 units a side in the pair and 3 in the mirror, so the two rows of each array held unequal counts of each side, and the sides shared a centroid in x only. The walk now draws an even number of units a side (12 and 4), which moved no figure by more than 0.1 deg. Attempt 4 sizes gm1 from a loop model that reads the GBW within 0.7% of the bench, so the same 15% margin takes 3% more I0 (136 uA against 132 uA) and leaves 13.6% at ss with the flag restored. The drawing of M6 to M8 changed with it: one finger a unit, 62, 27 and 2 units.

## Central cells

The input pair and the mirror load are drawn by `bugsizer layout build/miller` from the design point with KLayout Python and the kit's SG13_dev PCells (pmosHV, nmosHV, ntap1, ptap1). The netlist writer reads the same design point on its own, so LVS compares two paths from the same numbers. Each unit is one PCell instance with the unit's width, length and ng, and the wiring (poly heads, contacts, Metal1 to Metal3 and vias) is our own.

| cell | devices | size (um) | area (um2) |
|---|---|---|---|
| miller_pair | M1 (A), M2 (B), 12 units each, pmosHV 28.18 um, 0.6 um, ng 2 | 49.58 x 43.44 | 2153.8 |
| miller_mirror | M3 (A), M4 (B), 4 units each, nmosHV 19.06 um, 2 um, ng 2 | 40.86 x 31.92 | 1304.3 |

- The units of each side are split evenly between two rows, and row 2 is row 1 with the sides exchanged, so both sides have the same centroid in x and y. The second row faces the first, gates outwards.
- A dummy unit closes each end of every row, with every terminal tied to the ring's supply.
- The gates connect through poly heads and contacts to Metal2 tracks in the outer channels. Sources and drains meet on Metal2 tracks in the middle channel, and Metal3 spines join each net's tracks. Each row gives its nearer tracks to a different side, so both sides see the same mix of short and long connections.
- The pair sits in one NWell inside a closed ntap1 ring tied to VDD, and the mirror inside a closed ptap1 ring tied to VSS. The ring is four tap strips 1 um wide (rule NBL.a) that abut into one ring, with Metal1 over it. One ThickGateOx shape covers each cell.
- Ports are labelled in the top cell with a pin shape on their own metal: INP and INN on Metal3 at the bottom edge, N1 and N2 on Metal3 at the top edge, TAIL on Metal2 at the left edge, VDD and VSS on Metal1 at the ring.
- Where an Activ would lie more than 20 um from the ring (rules LU.a and LU.b), the generator adds tap rows between pairs of device rows, then tap columns, and refuses only a unit too wide for any tap to reach. An odd number of units per side can't be split evenly between the rows (listed in tests/misses.md), which is why the walk draws an even number.

![miller_pair](miller_pair.png)

![miller_mirror](miller_mirror.png)

The pictures were drawn by `make pictures` (`klayout -zz -r doc/render_layout.py`) from the layout of commit 67da90e, and the areas are the ones that `signoff run signoff/miller.toml` printed for it. drc, lvs and pex pass on both cells. Density and antenna rules are not run on these cells.

The pytest cases in tests/test_layout.py read the GDS back and check the count and parameters of every PCell, the dummies at the row ends, the ring closed around every device, a pin on its own metal for every port, and the common centroid of the two sides taken from the wiring.

## Core layout

`bugsizer layout build/miller` also writes the whole core (build/miller/miller.gds, top cell `miller`, 28954 um2 at commit 67da90e), with the two central cells and the trim DAC placed as subcells.

- M6, M7 and M8 share one array of the 6.51 um unit (L = 1 um, ng = 1) with dummies at the row ends, in an ntap1 ring tied to VDD, at the bottom left. M5 sits above it in a ptap1 ring tied to VSS, with the OUT spines in line.
- RC is one straight rppd (4 um by 7.63 um) beside M5. The pair is mirrored in x to its right and the mirror turned over the pair, so N2 of both faces M5 and RC across the gap between the columns.
- The trim DAC (cell miller_trim) stands as a third column right of the pair and the mirror, with its ring joined to the pair's by Metal1 at the bottom edge and its inverters' ring to the mirror's on VSS.
- CC is two cmim units of 57.68 um side by side above the blocks, bottom plates (Metal5) on OUT and top plates through Vmim and TopMetal1 on NZ.
- Routing uses Metal1 to Metal4, with vias up to the cmim plates. OUT, VDD and VSS are 3 um wide. The VSS strap from the M5 ring to the mirror ring crosses RC above its top head, or over its body between the heads when RC is longer than the M5 block (the gm5_factor fault's point has RC 20.5 um long). Where a tall M6 to M8 array lifts M5 past the mirror, the mirror is raised until the strap finds a level inside both rings (the GBW 20 MHz case of doc/sizing.md). A bent RC is refused by the layout generator and listed in tests/misses.md.
- INP, INN, IBIAS and VDD have their pins on the bottom edge, OUT and VSS on the left edge, TRIM0 to TRIM3 on Metal4 on the right edge, each with a pin shape and a text on its own metal in the top cell. VSS is the only substrate tie: only the ptap1 rings and tap rows touch the substrate.
- The generic array code (units, rows, rings, spines and the drawing canvas) is in bugsizer/arrays.py and the core's floorplan in bugsizer/layout.py. Rule values come by name from the kit's DRC rule table (sg13g2_tech_default.json, for example Cnt_a, V1_b1, NBL_a, NW_e1, LU_a), as the kit's PCell code reads them. Pitches of our own, such as the 0.5 um tracks and the gaps between blocks, are marked as ours in the source.

![miller](miller.png)

The picture was drawn by `make pictures` at commit 67da90e. `signoff run signoff/miller.toml` passes drc, lvs and pex on the core, extracted with wire resistance.

## Trim DAC

The trim DAC sits in the first-stage load. Bit k has 2^k unit sources, each mirrored from the bias diode M8 and carrying half an LSB referred to the input, into its own node Sk. A pair of PMOS switches steers Sk to N1 when TRIMk is high and to N2 when it is low. An inverter per bit, drawn from HV devices inside the block, drives the gate of the N1 switch, and TRIMk drives the N2 switch directly. The imbalance between N1 and N2 is (code - 7.5) LSB, and in the follower the input offset (OUT minus INP) rises with the code. The DAC draws 15 units from VDD at every code.

| device | kind | W (um) | L (um) | units | role |
|---|---|---|---|---|---|
| MU | sg13_hv_pmos | 1.41 | 3.0 | 15 | unit sources, 0.317 uA each at tt |
| MS | sg13_hv_pmos | 1.0 | 0.45 | 8 | switches, two a bit |
| MIP | sg13_hv_pmos | 1.0 | 0.45 | 4 | inverters, PMOS |
| MIN | sg13_hv_nmos | 0.5 | 0.45 | 4 | inverters, NMOS |

| figure | walk's prediction |
|---|---|
| LSB at the input, tt (ss, ff) | 0.604 mV (0.769, 0.498) |
| range at tt | plus or minus 4.53 mV |
| offset at the reset code 1000 | plus half an LSB, 0.302 mV |
| sigma of one unit's current | 1.92% (at most 2.5%) |
| greatest and least step at 3 sigma, code 7 to 8 | 0.738 mV and 0.469 mV |
| DAC current at tt | 4.79 uA |

doc/sizing.md, section Trim DAC, describes how the walk sizes the unit and prints these as hypotheses with their margins.

![trim DAC](miller_trim.png)

The DAC's layout (cell miller_trim, 47.22 um x 105.14 um) is three arrays of the generic array code stacked in one column, with the spines that they share in line:

- The 15 unit sources and one inner dummy in four rows of four, in their own ntap1 ring on VDD. Each bit's units lie in pairs mirrored through the array centre, so bits 1 to 3 have their centroid on the centre. The single unit of bit 0 shares such a pair with the dummy. Dummies close every row.
- The 8 switches and the 4 inverter PMOS in a second ntap1 ring, joined to the first by Metal1. The source of each switch is its bit's Sk, which the array code now puts on a drain track of its own.
- The 4 inverter NMOS in a ptap1 ring on VSS at the top.
- TRIM0 to TRIM3 leave the inverters' spines on Metal4 to the right edge. N1 and N2 reach the pair's spines on Metal4 over the gap between the pair and the mirror, and IBIAS reaches M8's spine on Metal4 along the bottom edge.

`signoff run signoff/miller.toml` checks miller_trim as a cell of its own (drc, lvs with 31 devices and 9 ports, pex) besides the core. tests/test_layout.py reads the GDS back for the wiring of every unit (2^k units into each steered node, its two switches to N1 and N2, the N2 switch gated by TRIMk and the other by the inverter of TRIMk), the centroids of bits 1 to 3, the rings and the pins.

### Trim register

The register is not part of the block. benches/trim_register.inc models it for the benches with four XSPICE d_dff code models loaded on the rising edge of CLK, an asynchronous reset to 1000, and dac_bridge outputs at VDD level. signoff/miller.toml names it under [spice] include, so `signoff` adds it to every simulation, and our own bench runs add it the same way. Every bench instantiates the register, and all but the offset bench hold it in reset. tests/test_register.py loads each of the 16 codes with a clock edge and checks the TRIM pins at VDD or 0 at tt and ss, and the reset to 1000.

The register's outputs are ideal sources to ground. In the supply bench they stand at the full VDD while VDD ramps up, and in the psrr bench they do not follow the ripple on VDD.

### Transfer

![trim transfer](miller_trim_transfer.png)

`.venv/bin/python doc/plot_trim.py` (after `make netlist`, on the sources of commit 90ec39e) sets each of the 16 codes on the TRIM pins of the schematic follower without mismatch and reads OUT minus INP from the operating point at tt, ss and ff.

| corner | code 0 (mV) | code 15 (mV) | mean step (mV) | steps (mV) | walk's LSB (mV) |
|---|---|---|---|---|---|
| tt | -4.572 | 4.554 | 0.6084 | 0.6072 to 0.6089 | 0.6037 |
| ss | -5.752 | 5.914 | 0.7777 | 0.7757 to 0.7785 | 0.7693 |
| ff | -3.830 | 3.684 | 0.5009 | 0.5001 to 0.5013 | 0.4983 |

The transfer is monotonic at all three corners, and the walk's LSB is within 1.1% of the simulated mean step. tests/test_gmid_walk.py holds the 16 codes at tt against the walk (monotonic, LSB within 5%, the reset code at plus half an LSB).

### Offset at the reset code

benches/offset.sp is a unity-gain follower with INP at VDD/2 and CL 10 pF. The register's reset is released at 0.5 us and OUT minus INP is read 2 us later as offset.vos_mv. The bench prints nothing unless the code reads 1000 and OUT lies within 50 mV of INP, because a dead amplifier would read the same rail in every sample and give a small sigma. tests/test_offset_bench.py holds it to two hand checks. On a linear amplifier of known gain A the bench reads -Vin/(1 + A) within 1e-5, and on the core a source of plus or minus 2 mV in series with INP (added in the test only) moves the reading by 1.9999 mV at tt and ss.

| sigma of the offset at tt | mV | how |
|---|---|---|
| walk's prediction | 0.731 | fitted mismatch coefficients, doc/sizing.md |
| schematic, 40 samples (seeds 11 to 50) | 0.602 | `bugsizer verify build/miller --corners tt --mc 40 --seed 11 --extracted ''`, sources of commit 90ec39e before it was committed |
| extracted, 40 samples (seeds 1 to 40) | 0.623 | `make signoff`, offset_sigma row, sources of commit 90ec39e |

The mean of the 40 extracted samples is 0.343 mV, against the half LSB (0.302 mV) that the reset code adds. The extracted sigma is 22% under the limit of 1 mV. Magic writes each ng=2 unit as two transistors with their own draws, which should read slightly lower than the schematic, but the two runs use different seeds, and over 40 samples a sigma scatters by about 11%, so the two figures can't be told apart. The walk's 0.731 mV reads 15% to 18% high here. Its budget held within 10% of 200 samples at schematic level (tests/test_gmid_walk.py, 0.751 mV against 0.782 mV on the earlier point), so 40 samples are too few to judge the prediction. Over 200 extracted samples (section Yield of the trim) the sigma reads 0.769 mV, 5% over the walk's figure and 23% under the limit.

### Trim search

The trim search (bugsizer/trim.py) is a Python function that takes a measurement of the offset at a code and returns the code. It is successive approximation from the MSB: a bit is kept while the offset with it set still lies below zero, because the offset rises with the code (the DAC's sign, bugsizer/dac.py). It then measures both neighbours of the result and keeps the code of least magnitude, so a step that is not exactly one LSB costs at most that step. What it leaves meets the residual_offset row at the temperature where the search runs, 27 C; a code found there and held fails residual_offset_hot at 125 C (section Results after extraction). A sample whose end code is left more than half a step past zero is reported as out of range. Each measurement is a deck of its own: the follower of the offset bench, the register reset until 0.2 us and loaded with the code by a clock edge at 0.5 us, and OUT minus INP read 2 us after the edge. A sample keeps its mismatch across its measurements, because every deck of the sample runs with the same seed. A search takes 4 to 7 measurements.

`bugsizer trim build/miller --mc 40 --seed 11` (`make trim`, outside CI) runs the search on mismatch samples at tt, on the extracted core when it is newer than the design point, and prints each sample's untrimmed offset, code and residual. It writes build/miller/trim.csv and a histogram, and exits 1 when a sample fails.

The trim bench of `signoff` is a command bench (`.venv/bin/python -m bugsizer.trim`) that builds the same decks from the header and netlist that `signoff` gives it, and prints trim.residual_mv for its sample. `signoff run signoff/miller.toml` on the working tree that became commit e67330b (it differed only in the Makefile's trim target and the README) judged residual_offset on the rc-extracted core:

| sample | untrimmed (mV) | code | residual (mV) |
|---|---|---|---|
| 1 | +0.6226 | 0111 | 0.0081 |
| 2 | +0.7034 | 0111 | 0.0799 |
| 3 | +0.8232 | 0111 | 0.2549 |
| 4 | +0.2004 | 1000 | 0.2004 |
| 5 | +1.3905 | 0110 | 0.1494 |
| 6 | +0.9967 | 0110 | 0.2848 |
| 7 | +1.7059 | 0101 | 0.1709 |
| 8 | +0.7832 | 0111 | 0.1239 |
| 9 | +0.0174 | 1000 | 0.0174 |
| 10 | +0.5850 | 0111 | 0.0199 |
| 11 | +0.7240 | 0111 | 0.0613 |
| 12 | -0.5167 | 1001 | 0.0975 |
| 13 | +0.4713 | 0111 | 0.1380 |
| 14 | +0.8923 | 0111 | 0.2621 |
| 15 | -0.0732 | 1000 | 0.0732 |
| 16 | +0.6861 | 0111 | 0.1028 |
| 17 | -0.0248 | 1000 | 0.0248 |
| 18 | +0.7257 | 0111 | 0.0821 |
| 19 | -0.1965 | 1000 | 0.1965 |
| 20 | -0.4885 | 1001 | 0.1358 |
| 21 | +0.1758 | 1000 | 0.1758 |
| 22 | -0.6570 | 1001 | 0.0337 |
| 23 | +0.6884 | 0111 | 0.1101 |
| 24 | -0.4856 | 1001 | 0.1418 |
| 25 | +0.3394 | 1000 | 0.3394 |
| 26 | +0.5010 | 0111 | 0.1279 |
| 27 | +0.3928 | 0111 | 0.2309 |
| 28 | +0.1620 | 1000 | 0.1620 |
| 29 | +1.0519 | 0110 | 0.2098 |
| 30 | -0.4340 | 1001 | 0.1964 |
| 31 | -0.6444 | 1001 | 0.0300 |
| 32 | +0.7865 | 0111 | 0.1756 |
| 33 | -0.3917 | 1001 | 0.2274 |
| 34 | -1.2522 | 1010 | 0.0085 |
| 35 | +0.8347 | 0111 | 0.2270 |
| 36 | +1.0028 | 0110 | 0.2955 |
| 37 | +0.1784 | 1000 | 0.1784 |
| 38 | +0.7680 | 0111 | 0.1546 |
| 39 | +0.2237 | 1000 | 0.2237 |
| 40 | +0.4361 | 0111 | 0.1576 |

The worst residual is 0.339 mV (sample 25), 0.161 mV inside the limit of 0.5 mV, and the mean magnitude is 0.147 mV. Sample 25 stays at code 1000 with +0.339 mV, because its step from 0111 to 1000, where all 15 units move, is 0.68 mV (12% over the LSB, inside the walk's 3-sigma step of 0.738 mV). The untrimmed offsets agree with the offset bench's readings of the same samples within 0.00001 mV, so the code loaded by the clock edge gives what the reset gives.

The 40 samples took 184 ngspice runs, 99 s of wall time and 17.6 s a sample with every core of the machine shared with a clean-clone CI run; the whole spec check took 177 s.

tests/test_trim.py holds the search on tables of offsets by code without ngspice: a monotonic DAC with the offset on either side of zero, a falling DAC with its sign, an offset just past each end of the range (out of range) and just inside it, a step at mid-code that falls or is short or long, the nearer of two codes in either order, and a missing or garbled measurement, which fails. On the core it checks that one seed gives the same offset in two runs and another seed a different one, and it compares the bench at one sample with a sweep of all 16 codes of the same sample (the code found is the best one or within the largest step of it, and every measurement equals the sweep's).

The trim_sign fault (tests/faults/trim_sign.patch) inverts the sign in the search, so the search walks away from zero. Its `[[fault]]` entry must fail spec:residual_offset. In the same run it was caught with residuals from 3.74 mV to 5.57 mV on all 40 samples.

Not checked: glitches while the code changes, since each measurement loads the register once and reads 2 us later, and the register as a circuit, which is not part of the block.

### Yield of the trim

![trim yield](miller_trim_yield.png)

A yield study outside CI ran `.venv/bin/bugsizer trim build/miller --mc 200 --seed 101 --workers 4 --extracted build/yield/miller_extracted.spice` on the working tree that became commit e67330b, with a copy of the rc-extracted core of the run above (`signoff run` empties its folder). It took 903 ngspice runs and 13 minutes on four workers, beside a CI run. The picture is its histogram (build/miller/trim_residuals.png, copied).

| figure | 200 samples at tt, seeds 101 to 300 |
|---|---|
| untrimmed sigma, reset code 1000 | 0.769 mV (walk's prediction 0.731 mV) |
| untrimmed mean | 0.309 mV (half an LSB is 0.302 mV) |
| untrimmed range | -1.67 mV to 2.24 mV |
| codes found | 0100 to 1011, none at an end |
| residual, worst | 0.321 mV (sample 138, at code 1000), 0.179 mV inside the limit |
| residual, median and 90th percentile | 0.167 mV and 0.288 mV |
| residuals over half an LSB (0.302 mV) | 13 of 200 |
| residuals over 0.5 mV | none |

Every one of the 200 samples meets the residual_offset limit at 27 C, where the search ran. This study did not hold the codes at 125 C, where a code found at 27 C fails residual_offset_hot (section Results after extraction). None of the samples came near the end of the DAC's range, which covers plus or minus 4.5 mV against the largest untrimmed 2.24 mV. Over 200 samples the untrimmed sigma reads 0.769 mV, 5% over the walk's prediction, where the 40 samples of the offset row read 0.623 mV. The 40-sample figure is the low one of the two.

## Benches

The benches are plain ngspice decks in benches/. Each has a title line, instantiates the core as `xdut inp inn out ibias vdd 0 trim0 trim1 trim2 trim3 miller` with the trim register (section Trim register), takes `{vdd}`, `{ibias}` and `{cload}` from `signoff`, and prints its figures as `name = value`. The reference current is drawn out of IBIAS to ground, so it is supplied from VDD through M8 and counted in the supply current.

| bench | circuit | figures |
|---|---|---|
| loop | unity-gain follower broken between OUT and INN by the loop-gain probe of Tian (a series voltage source and a shunt current source, two AC runs) | gbw_mhz (unity crossing of the loop gain), pm_deg, loop_gain_db |
| openloop | RF 1 GOhm from OUT to INN and CF 1 F to ground close the loop at DC only (Opamp Design Process, slide 13) | gain_db at 1 Hz, unity_mhz and open_pm_deg of the open-loop gain |
| supply | follower with INP at VDD/2 and CL 10 pF, then VDD and the reference ramped from 0 in 5 us | idd_ua at the operating point, startup_us (last rising crossing of 99% of the final output), out_error_mv and bias_error_mv (settled values at 60 us against the operating point) |
| invgain | INP held at VDD/2, RF 1 GOhm from OUT to INN, and the AC source onto INN through CF 1 F (Opamp Design Process, slide 14) | gain_db and gain_1khz_db of -v(OUT)/v(INN) |
| slew | follower with CL, INP stepped from VDD/2 - 0.5 V to VDD/2 + 0.3 V and back | sr_rise_vus and sr_fall_vus between 20% and 80% of the settled step, sr_vus the smaller |
| noise | the open-loop arrangement with CL 10 pF, one noise point | vn_1mhz_nv, the input-referred density at 1 MHz |
| psrr | follower with CL 10 pF and AC ripple on VDD | vdd_10khz_db, -20 log10 of v(OUT)/v(VDD) at 10 kHz |
| cmrr | follower with CL 10 pF and equal AC sources in series with INP and INN | cm_10khz_db, -20 log10 of v(OUT)/vcm at 10 kHz |
| offset | follower with CL 10 pF, the register's reset released at 0.5 us | vos_mv, OUT minus INP 2 us later |

The two AC runs of the loop bench give Tv = -v(OUT)/v(INN) under voltage injection and Ti = iy/(1 - iy) under current injection, where iy is the part of the injected current that flows on towards OUT. They are combined as T = (Tv Ti - 1)/(Tv + Ti + 2), multiplied out because Ti is infinite when INN draws no current. Both benches judge the last falling 0 dB crossing, because a resonance past the first crossing can lift the loop over 0 dB again. Both read the phase at 1 Hz first, where a negative-feedback loop lies near 0 deg (-0.04 to -0.07 deg on the core), and print no figure past 90 deg, only an error line, so a loop with swapped inputs fails instead of reading 234 deg of margin.

tests/test_benches.py holds the benches to hand calculations on linear models with the core's ports:

| model | what it tests | held |
|---|---|---|
| tests/cases/two_pole_amp.spice | the crossing, margin and gain, also near instability (6 deg) | crossing within 0.5%, margin within 0.2 deg, gain within 0.05 dB |
| tests/cases/resonant_amp.spice, a Q 8 resonance at 30 MHz | the last crossing (33.6 MHz, -73.2 deg) and not the first (11.8 MHz, 82.5 deg) | crossing within 0.5%, margin within 0.5 deg |
| tests/cases/loaded_inn_amp.spice, 2 kOhm and 5 pF on INN | the current injection: the voltage-only ratio -v(OUT)/v(INN) reads 8.49 MHz and 103 deg against 6.43 MHz and 74.5 deg at 1 pF | as the two-pole model |
| two_pole_amp.spice with its inputs swapped | the sense guard | the run fails and prints no figure |

A loop with no unity crossing fails the run. On the core at tt, the phase margin of the open-loop bench is held within 3 deg of the loop bench, and the supply current within 3% of the sum of IBIAS, I0 and I5.

In a follower, v(OUT)/v(VDD) is the supply gain over 1 + A, and v(OUT)/vcm with both sources is the common-mode gain over 1 + A, so the psrr and cmrr benches read the rejection referred to the input directly. Both first check that the follower's own gain is within 0.1 dB of unity at 10 kHz and print nothing otherwise, because a dead amplifier passes no ripple and would read as a high rejection. The slew bench prints nothing unless OUT settles within 1% of the 0.8 V step. The step stays 0.17 V clear of the pair's upper input limit at ss, which the tail source M7 sets. tests/test_stretch_benches.py holds the new benches to hand values:

| bench | against | held |
|---|---|---|
| psrr, cmrr | tests/cases/linear_amp.spice, with a known supply transconductance and a known mismatch of its two input transconductances, each also doubled | within 0.05 dB of 20 log10(gm1/gsup) and 20 log10(1/delta), 6 dB lower when doubled |
| noise | the same model with 10 kOhm in series with its input | within 1% of sqrt(4kTR) |
| noise | the hand core at tt, against 2(4kT gamma/gm1)(1 + gm3/gm1) with gm from its operating point and gamma 0.8 | within 15% (6.42 against 6.69 nV/rtHz) |
| slew | the hand core at tt, CL 10 pF | within 20% of I0/CC (13.0 V/us) |
| slew | the hand core at tt, CL 20 pF, where the edges differ | falling within 10% of I0/CC, rising within 10% of (I5 - I0)/CL |
| invgain | the linear model, and the hand core against the open-loop bench | within 0.01 dB of the hand gains; within 0.5 dB at 1 kHz and 0.01 dB at 1 Hz on the core |

The slew rate of the falling edge is I0/CC, because M5 can sink far more than the tail current. On the rising edge M5 is off, and M6 must charge CL while the mirror still pulls I0 through CC, so that edge is held to (I5 - I0)/CL as well. At CL 10 pF both limits exceed I0/CC on this block.

## Results after extraction

`signoff run signoff/miller.toml` judges every row on the netlist that its pex check extracts from the core's layout (Magic, wiring capacitance and wire resistance). These are the figures of `make signoff` on the sources of commit 67da90e, the core with the trim DAC at its reset code. The run ended in SIGNOFF PASS.

| row | limit | tt | ss | ff | ss_bcs | ff_hot | sf_hot |
|---|---|---|---|---|---|---|---|
| gbw (MHz), CL 10 pF | at least 10 | 15.77 | 11.55 | 20.34 | 13.65 | 14.20 | 14.08 |
| phase_margin (deg), CL 10 pF | at least 60 | 74.59 | 74.46 | 71.96 | 65.58 | 66.29 | 65.41 |
| phase_margin (deg), CL 1 pF | at least 60 | 91.06 | 89.28 | 90.38 | 82.52 | 83.27 | 82.65 |
| dc_gain (dB) | at least 66 | 82.01 | 81.64 | 82.02 | 81.64 | 81.07 | 81.51 |
| supply_current (uA) | at most 500 | 462.4 | 461.9 | 462.6 | 461.9 | 462.8 | 463.2 |
| offset_sigma (mV), 40 samples | at most 1 | 0.728 | | | | | |
| residual_offset (mV), worst of 40 samples | at most 0.5 | 0.304 | | | | | |

Every row of the seven is met at every corner where it is judged. The binding figures and where their margin went:

- GBW, 11.55 MHz at ss (15.5% over), 11.36 MHz with the pre_layout flag restored (13.6% over). The walk aims 15% over the limit at ss with CC at wcs, and its loop model reads the bench within 0.7%.
- Phase margin, 65.41 deg at sf_hot with 10 pF (5.4 deg over), 64.35 deg with the flag restored (4.35 deg over). The three hot corners with bcs passives lie within 0.9 deg of each other and 6 to 9 deg under the other three, because there the rppd is fastest and gm5 slowest.
- DC gain, 81.07 dB at ff_hot (15.1 dB over), and the supply current, 463.2 uA at sf_hot (36.8 uA under, 4.9 uA of it the trim DAC). The walk holds it to 490 uA, the limit less its 2% margin.
- Offset sigma, 0.728 mV over 40 samples at tt (0.272 mV under), section Offset at the reset code.
- Residual offset, 0.304 mV on the worst of 40 samples (0.196 mV under). Half an LSB (0.302 mV) is the floor of an ideal DAC, and the rest is the mismatch of the mid-code step.

The DAC moved the loop figures by under 0.2 deg and 0.2% from the block without it (commit 343428a), and the DC gain by 0.15 dB, because its switches add their drain capacitance and output conductance to N1 and N2.

The stretch rows gate nothing. After extraction they read as follows, from the run named below.

| row | limit | tt | ss | ff | ss_bcs | ff_hot | sf_hot |
|---|---|---|---|---|---|---|---|
| slew_rate (V/us), CL 10 pF | at least 5 | 11.82 | 10.80 | 12.95 | 12.70 | 12.73 | 12.74 |
| noise_1mhz (nV/rtHz) | at most 10 | 6.63 | 8.64 | 5.32 | 8.61 | 8.34 | 8.34 |
| psrr_10khz (dB) | at least 60 | 97.25 | 100.2 | 92.95 | 100.2 | 99.19 | 104.7 |
| cmrr_10khz (dB) | at least 70 | 93.56 | 96.26 | 90.32 | 96.27 | 94.71 | 98.11 |
| dc_gain_inverting (dB), CL 10 pF | at least 66 | 82.01 | 81.64 | 82.02 | 81.64 | 81.07 | 81.51 |

All five are met at every corner. The noise at the hot corners is the closest, 14% under its limit at ss. dc_gain_inverting is our own stretch row in signoff/miller.toml, held to the dc_gain limit, so that `signoff` runs the invgain bench after extraction at every corner. These figures are from the same run at commit 67da90e. residual_offset_hot fails: with the code found at 27 C held, some samples read over 0.5 mV at 125 C, because the DAC's correction is a current over gm1, which falls hot. The trim bench does not print the row yet, and residual_offset_cold is not measured.

![loop gain at tt](miller_loop_tt.png)

The Bode plot is the loop bench at tt with 10 pF on the extracted netlist, drawn by `.venv/bin/python doc/plot_loop.py build/signoff/miller/netlists/miller.spice doc/miller_loop_tt.png` after `make signoff` at commit 343428a. The first pole sits near 1.2 kHz (15.24 MHz over a DC loop gain of 82.1 dB) and the loop gain falls at 20 dB per decade to the crossing, where the left half-plane zero of RC and CC holds the phase near -105 deg.

![start-up](miller_startup.png)

The supply bench ramps VDD and the reference from 0 in 5 us. At every corner the bias (VDD minus IBIAS) follows the reference current up, and OUT follows INP once VDD passes about 1 V, after a dip of about 0.1 V while the second stage takes over, and settles at the end of the ramp. The picture was drawn by `.venv/bin/python doc/plot_startup.py doc/miller_startup.png` from the runs of the same `make signoff`.

### Predictions against extracted figures

The walk's predictions (build/miller/design.toml) beside the extracted figures above, with the error of the prediction:

| corner | GBW, CL 10 pF (MHz) | phase margin, CL 10 pF (deg) | phase margin, CL 1 pF (deg) | DC gain (dB) | supply current (uA) |
|---|---|---|---|---|---|
| tt | 15.67 / 15.77 / -0.6% | 74.61 / 74.59 / +0.02 | 90.34 / 91.06 / -0.72 | 82.11 / 82.01 / +0.10 | 462.2 / 462.4 / -0.0% |
| ss | 11.50 / 11.55 / -0.4% | 74.34 / 74.46 / -0.12 | 88.60 / 89.28 / -0.68 | 81.75 / 81.64 / +0.11 | 461.7 / 461.9 / -0.0% |
| ff | 20.20 / 20.34 / -0.7% | 72.17 / 71.96 / +0.21 | 89.68 / 90.38 / -0.70 | 82.12 / 82.02 / +0.10 | 462.3 / 462.6 / -0.1% |
| ss_bcs | 13.59 / 13.65 / -0.4% | 65.70 / 65.58 / +0.12 | 82.02 / 82.52 / -0.50 | 81.75 / 81.64 / +0.11 | 461.7 / 461.9 / -0.0% |
| ff_hot | 14.10 / 14.20 / -0.7% | 66.43 / 66.29 / +0.14 | 82.73 / 83.27 / -0.54 | 81.20 / 81.07 / +0.13 | 462.6 / 462.8 / -0.0% |
| sf_hot | 13.99 / 14.08 / -0.6% | 65.55 / 65.41 / +0.14 | 82.12 / 82.65 / -0.53 | 81.61 / 81.51 / +0.10 | 463.0 / 463.2 / -0.0% |

Each cell reads predicted / extracted / error, on the run of commit 67da90e. The loop model reads the schematic's loop bench 0.6 to 0.8 deg low and within 0.7% in GBW (doc/verify.md), and the extraction with pre_layout=0 lifts the phase margin by about as much again, so the predictions meet the extracted figures within 0.2 deg at 10 pF. With the flag restored the extracted figures lie 1.2 deg under the prediction at sf_hot. The supply current is predicted from the drawn mirror units at their own VDS, with the DAC, and meets the bench within 0.2 uA. The walk's DC gain leaves out the DAC's switches on N1 and N2, which cost 0.1 dB.

doc/verify.md sets these and the rest of the walk's predictions (gm1, gm5, the second pole, the zero, the slew rate, the noise and the offset) beside schematic-level simulation with `bugsizer verify`, and beside those of a square-law walk.

### pre_layout check

The extracted netlist carries pre_layout=0 on every MOS instance. In the kit's HV models that shortens the overlap length (lov, by 10 nm on the NMOS and 24 nm on the PMOS) and, on the PMOS, the charge length (dlq, by 100 nm), because the extraction is expected to add the gate-to-contact capacitance. The design review found that Magic adds little of it back, so the figures after extraction read high (design review R10). `make signoff` therefore runs our own check after `signoff run`: `bugsizer prelayout` reads the netlist that the pex check wrote, sets pre_layout=1 on every MOS instance (260 of them on this block, a count the check prints and refuses to find zero), runs the loop bench at every locked corner with CL 1 pF and 10 pF, and holds the gbw and phase_margin rows to the specification's limits. It fails CI when a figure misses and when the netlist is missing. The 'tool:' row check:pre-layout in signoff/pending records why it stands in.

`make prelayout` (run by `make signoff`) on the sources of commit 67da90e printed:

| corner | gbw, CL 10 pF (MHz) | phase margin, CL 10 pF (deg) | gbw, CL 1 pF (MHz) | phase margin, CL 1 pF (deg) |
|---|---|---|---|---|
| tt | 15.50 | 73.43 | 16.46 | 89.46 |
| ss | 11.36 | 73.46 | 11.94 | 87.91 |
| ff | 19.96 | 70.65 | 21.51 | 88.53 |
| ss_bcs | 13.41 | 64.57 | 14.35 | 81.04 |
| ff_hot | 13.94 | 65.20 | 14.91 | 81.71 |
| sf_hot | 13.83 | 64.35 | 14.83 | 81.09 |

With the flag restored the worst figures are 64.35 deg at sf_hot and 11.36 MHz at ss, 4.35 deg and 13.6% over the limits, on 260 MOS instances.

## Gain from the inverting input

![gain from each input](miller_invgain.png)

The picture was drawn by `.venv/bin/python doc/plot_invgain.py build/miller/miller.spice doc/miller_invgain.png` (`make invgain-plot`) on the sources of commit b63b1f0. It runs the openloop and invgain benches on the schematic at tt with CL 10 pF and draws the gain from INN times -1 beside the gain from INP, as Opamp Design Process, slide 15 does.

The two gains agree within 1e-4 dB at 1 Hz and 1 kHz (82.164 and 80.041 dB), within 0.02 dB and 0.4 deg at the 15.3 MHz unity crossing, and within 0.11 dB and 1.4 deg at 100 MHz. Above that the gain from INN falls away, 0.8 dB lower at 300 MHz, 3.1 dB at 500 MHz and 8.3 dB at 1 GHz. On this block the mirror lies on the inverting side, because INN drives M1, whose current reaches N2 through M3 and M4, while INP reaches N2 directly through M2. As long as the tail follows the input with half its swing, both gains carry the same mirror pole and zero. The tail node's capacitance against 2 gm1 puts a pole near 1 GHz, and past it the signal from INN goes mostly through the mirror pole. In a scratch run with the tail held at AC ground by 1 uF (a copy of the netlist, not kept), the difference became the mirror's own response, -45 deg at 84 MHz against the walk's 90 MHz. Either gain can therefore serve for the stability analysis up to several times the GBW, and the loop bench, whose feedback enters at INN, is the one that `signoff` judges.

## gm5_factor fault

tests/faults/gm5_factor.patch drops the factor of the walk's gm5 rule and the raise of gm5 for the phase margin target, so the walk sizes gm5 for a second pole at the GBW instead of 2.5 times it or more. The `[[fault]]` entry in signoff/miller.toml applies it to a copy, rebuilds the design point, netlist and layout there with `make design netlist layout`, and must fail spec:phase_margin. The faulted walk prints FAILED on the compensation rule at every corner and on the phase margin where its target is missed, and still writes its design point (design review R2). `make signoff` on the sources of commit 67da90e found the faulted block at 49.04 deg at ss_bcs with CL 10 pF after extraction, 11 deg under the limit, so the fault is caught (faults PASS). Earlier points read 47.53 deg (commit 343428a) and 46.59 deg (commit 261f380) there. tests/test_sized_block.py applies the same patch to a copy of the package and checks that the copy's walk prints FAILED on the compensation rule at all six corners.

The fault's point first failed to be drawn, which is no catch. M6 to M8 unit widths that were equal only to rounding were refused, and the VSS strap beside M5 found no room beside an RC longer than the M5 block. Both were limits of the layout generator, not of the fault, and both are fixed with a case each in tests/test_layout.py.

## Corner crossings

doc/crossings.md holds the first pass of the corner-crossing study, on the hand point: the loop, open-loop and supply benches after extraction at all 90 combinations of MOS section, supply, temperature and passives. Every combination met the gbw, phase_margin, dc_gain and supply_current rows, and the worst was the locked corner sf_hot. The walk's block has not been run at the crossings yet, which the pending row study:corner-crossings says.

## Sign-off status

CI runs `make signoff`, which writes the walk's design point, netlist and layout, runs `signoff run signoff/miller.toml` and then our pre_layout check. drc, lvs and pex pass on the core, both central cells and the trim DAC, the gbw, phase_margin, dc_gain and supply_current rows are met at all six locked corners after extraction with wire resistance, offset_sigma is met over 40 samples at tt; the stretch rows slew_rate, noise_1mhz, psrr_10khz, cmrr_10khz and dc_gain_inverting are met at every corner, and residual_offset_hot fails, though `signoff` does not judge it because the trim bench does not print it; the gm5_factor fault is caught, the trim bench meets residual_offset, and the trim_sign fault is caught. The pre_layout check meets gbw and phase_margin at every locked corner. The run ends in SIGNOFF PASS. signoff/pending still lists the project's own open items (three layout faults, three layout checks of our own, four views, two studies, the 'tool:' row of the pre_layout check and the next release's blocks), so no release is cut.

### CI time

A clean clone at commit 261f380 (the design of attempt 2) was run step by step pinned to two cores with `taskset -c 0,1`, while other simulations ran on the other six:

| step | command | wall time (s) |
|---|---|---|
| Python packages | `python3 -m venv .venv` and `pip install -e ".[test]"` | 24 |
| tables | `make tables` (100 tables, the mismatch fit, plots) | 358 |
| walk | `make design` | 54 |
| layout | `make netlist layout` (this ran the walk again, so about 5 s is layout) | 59 |
| sign-off and fault | `signoff run signoff/miller.toml` (the fault run 133 s of it) | 240 |
| pre_layout check | `make prelayout` | 25 |
| tests | `make test` | 562 |
| total | | 1322 |

That is 22 minutes against the plan's 60 minutes on two cores. `.ci/run` itself, on a clean clone at commit dfc09f0 with the shared folder beside it and an empty HOME, took 805 s with every core of this machine (nproc 8): pytest 447 s (652 passed, 11 xfailed), and the fault run 125 s of the sign-off run. With the trim DAC, the trim bench and its fault, `.ci/run` on a clean clone at commit 8eb41a0 took 1067 s on the same eight cores: pytest 494 s (914 passed, 9 xfailed), the spec check 173 s and the two fault runs 170 s of the sign-off run, which ended in SIGNOFF PASS. With the walk sized for the specification's load, its tables under 1 GB and the loop model with the gates of M1 on OUT, `.ci/run` on a clean clone at commit 3001fbd took 1127 s on the same eight cores: pytest 591 s (1089 passed, 4 xfailed), then a sign-off run that ended in SIGNOFF PASS and the pre_layout check.

## Earlier points

### Hand point

Until the walk built the block, the design point was typed by hand (tests/cases/miller-hand.toml, now a test input) from single-device sweeps (specs/hand/sweep.py, `make hand`): the pair 420 um by 0.7 um in 12 units a side, the mirror 120 um by 2 um, M5 272 um by 0.8 um, I0 130 uA and I5 300 uA (442 uA in all), CC 10 pF and RC 4.0 um by 6.4 um. `make hand-point` still builds it in place of the walk's. After extraction with wire resistance (`.ci/run` at commit 13a7504) it met every row at every corner: 11.40 MHz at ss, 65.38 deg at sf_hot with CL 10 pF (63.99 deg and 11.21 MHz with pre_layout=1), 82.60 dB and 443.1 uA. Its schematic and extracted figures differed by under 0.6% in GBW and 0.5 deg in phase margin, two effects of about 2% cancelling: the wiring lowered the crossover and pre_layout=0 raised it again. Extraction without wire resistance (`parasitics = "c"`) gave 65.60 deg at sf_hot against 65.38 deg.

The hand point with M5 and I5 a third and RC three times as long (tests/cases/hand_gm5_third.toml) missed the phase margin at the three hot corners with bcs passives after extraction (51.80 deg at ss_bcs), which showed that the RC rule does not hide the gm5_factor fault. `tests/test_hand_point.py::test_gm5_third_misses_the_phase_margin_when_hot` holds it under 55 deg at schematic level.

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
