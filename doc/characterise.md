# Device tables

The sizing walk reads gm/ID tables of the thick-oxide devices, sweeps of the kit's PSP models, and the mismatch coefficients fitted from the kit's Monte Carlo sections. Both come from one command:

    bugsizer characterise --device sg13_hv_nmos,sg13_hv_pmos --L 0.45,0.5,0.6,0.7,0.8,1,1.5,2,3,4 --corners mos_tt,mos_ss,mos_ff,mos_sf

`make tables` runs it, and `make signoff` runs `make tables` first.

## Sweeps

Each device, length and condition of a kit section is one ngspice run in its own folder under build/tables/runs, with one thread, the kit's .spiceinit beside the deck (PDK=ihp-sg13g2) and cornerMOShv.lib. The deck writes each sweep to its raw file and then destroys it, because ngspice otherwise keeps every sweep of the run in memory. A 10 um wide device with ng = 1 is swept in VGS (25 mV steps) and VDS from 0 to the corner's supply, inside a loop over VSB from 0 to 1.2 V in 50 mV steps. VDS takes one `dc` sweep for each of four steps, because capacitances and output conductance bend where the device leaves triode:

| VDS | step |
|---|---|
| 0 to 0.3 V | 12.5 mV |
| 0.325 to 0.6 V | 25 mV |
| 0.65 to 1.2 V | 50 mV |
| 1.3 V to the supply | 100 mV |

PMOS tables are stored as magnitudes.

A section is swept at every distinct temperature and supply of the locked sign-off corners (signoff/miller.limits.toml) whose process it models. Corners with the same conditions share a table, and a section that no locked corner uses is refused.

| section | temperature | supply | corners |
|---|---|---|---|
| mos_tt | 27 C | 3.3 V | tt |
| mos_ss | 125 C | 3.0 V | ss, ss_bcs |
| mos_ff | -40 C | 3.3 V | ff |
| mos_ff | 125 C | 3.0 V | ff_hot |
| mos_sf | 125 C | 3.3 V | sf_hot |

`--temp` sets the temperature of every condition of the sections given, for a corner crossing, and the conditions that then coincide are swept once. Runs go in parallel, up to one per core (`--workers`), and print a line as each finishes. The raw files are read and the tables written by two threads of their own, whatever the number of workers (see Memory below).

Every table stores, per um of width, ID, gm, gds, gmb, VTH, VDSAT, PSP's intrinsic cgg, cgs, cgd, cdg, cdd and css, the overlaps cgsol, cgdol and cgbov, the junctions cjd and cjs, and the thermal (sid) and flicker (sfl, at 1 Hz) noise current densities, all operating-point variables of the model. Its metadata hold the device, L, section, temperature, supply, width, grid, command, the kit's release heading (from its CHANGELOG) and SHA-256 sums of the model files. The kit's release heading reads "Unreleased - 2024-10-14", which does not date the models, so we name the kit by the SHA-256 of its three HV MOS model files read in order (cornerMOShv.lib, sg13g2_moshv_mod.lib, sg13g2_moshv_parm.lib): 563c2f682e9dd0e262e00d58511e6c9ccc4fb1791620f457a42b8bf3a837b763 on this machine, stored in every table as models_sha256 and copied by the walk into its design point. A table is checked (every analysis at the corner's temperature, every sweep on the grid, every value finite at the stored precision, ID positive for VDS above zero, cgg positive), written in a staging folder, read back and only then renamed, so a failed run leaves no table.

## Storage

Each table is a pair of files named `{device}_{section}_{temp}C_{supply}V_L{length}`, for example sg13_hv_nmos_mos_ff_125C_3V_L1.npy and .json, so the two conditions of mos_ff never share a name.

| file | contents |
|---|---|
| .npy | the 19 quantities in single precision (float32, little-endian), one array laid out as (VSB, VDS, quantity, VGS), 17.7 MB |
| .json | the metadata above, the VSB, VDS and VGS axes in double precision, the order of the quantities and the layout |

The layout keeps the 4 x 4 (VSB, VDS) stencil of a lookup in at most four runs of 40 kB each. A table is named by its .npy file wherever a path is taken. The .json file is renamed into place first, so a data file never appears without its metadata. The full command (`make tables`) writes 100 tables (2 devices, 10 lengths and 5 conditions), because the gm/ID walk picks each length from the tabled ones. They take 1.6 GB as du counts it (1.5 GB before cdg was added), where the earlier format (one .npz file of float64 arrays per table) took 3.0 GB. One PNG per device and condition, named like the tables without the length (sg13_hv_nmos_mos_ff_125C_3V.png), shows gm/ID against current density, gm/gds and fT against gm/ID.

Single precision rounds a value by at most 6e-8 of itself, far below the 1% to which the lookup is held. Values below its normal range (1.2e-38) keep fewer digits or become zero. In the tables these are 2.6% of the sfl points (0.6% become zero), 0.6% of the sid points and 15 points of cdd, all in deep weak inversion. A lookup uses only the branch from the gm/ID peak up, and there the least sfl of the 100 tables is 9.5e-31 A^2/Hz/um (4 um PMOS, mos_ff, -40 C), so no lookup meets a rounded-down value.

We compared the new tables with the float64 tables of commit 1c6db22 using scripts that are not committed. ngspice repeats its sweeps exactly, so every array of the tables that `make tables` wrote at commit ae9aa66 equals the float64 array rounded to single precision. `Table.at_gmid` of both commits, at 1080 points of the NMOS and PMOS at 0.45, 1 and 2 um in mos_tt and mos_ss (5 VDS, 3 VSB and 6 gm/ID values each), agrees within 1.4e-5, the worst being sfl near the gm/ID peak, and within 7e-6 for ID/W. The walk on the float64 values, written in the new layout at double precision, draws the same widths, lengths, fingers and units with the same currents as on the new tables, and its predictions differ in the sixth digit (vn_1mhz_nv 8.71186 against 8.71187 nV/rtHz).

## Lookup

`bugsizer.tables.find(folder, device, L, section, temp, supply)` opens a table and refuses one whose device, section, length, temperature or supply differs from what was asked for, so the walk can't size the ss corner from a table swept at 27 C (design review R5). `bugsizer.tables.for_corner(folder, device, L, corner)` finds the table of a locked sign-off corner by its name (ff_hot gives the mos_ff table at 125 C and 3.0 V), and refuses a name that is not a locked corner. `Table.at_gmid(gmid, vds, vsb)` gives VGS, VTH, VDSAT, ID/W, gm/gds, fT, gmb/gm, the capacitances per width with overlaps and junctions, and the noise densities at a gm/ID. Values are interpolated cubically in VDS and VSB, and the target gm/ID is solved on the branch above the peak of gm/ID. A gm/ID beyond the table's reach, or a VDS or VSB off the grid, is refused rather than extrapolated.

A table is opened as a memory map of its .npy file. Opening it checks the file's header and data type, the metadata, the axes and the shape, but no values, because every page of a map that is touched stays resident. Each lookup reads its 4 x 4 (VSB, VDS) stencil, converts it to double precision and checks it (every quantity finite, ID and cgg positive) before it forms the smooth quantities on the stencil alone: the logs of ID, gds and the noise densities, gm/ID, gmb/ID and the capacitance sums below. A value that fails there is refused with the table's name, the quantity and the bias, for example `sg13_hv_nmos_mos_tt_27C_3.3V_L1.npy: cgd holds values that are not finite near VDS 0.2 V, VSB 0.3 V`. The plots take the same path through `Table.curve`.

The capacitances of the record are totals:

| record | made of |
|---|---|
| cgg | intrinsic + cgsol + cgdol + cgbov |
| cgs | intrinsic + cgsol |
| cgd | intrinsic + cgdol |
| cdg | intrinsic + cgdol |
| cdd | intrinsic + cgdol + cjd |
| css | intrinsic + cgsol + cjs |

cdg is PSP's -dQd/dVg, the drain current that the gate moves, which in saturation is several times cgd because it carries the drain's share of the channel charge. The loop model needs it for the diode M3 and for the feedforward of M1, M4 and M6 (doc/verify.md).

doc/check_tables.py compares lookups halfway between grid lines with direct sweeps in 1 mV steps of VGS (NMOS and PMOS at 0.45, 1 and 4 um, every condition of the table above, 14 VDS and 3 VSB values), and the capacitances of a grid point with AC terminal currents. On the 40 tables, `.venv/bin/python doc/check_tables.py --workers 4` printed, run on the sources of commit 463ddf8 before they were committed:

| quantity | VDS at least 100 mV above VDSAT (38175 points) | VDS within 100 mV of VDSAT (14506 points) |
|---|---|---|
| ID/W | -0.35% | +0.26% |
| VGS | -0.01% | +0.01% |
| gm/gds | -0.16% | +0.64% |
| fT | -0.31% | +0.27% |
| cgg | -0.04% | +0.01% |
| cgd | -0.25% | +0.39% |
| cdd | -0.16% | +0.18% |
| css | -0.06% | +0.06% |
| sid | -0.33% | +0.24% |
| sfl | -0.63% | +0.51% |

Every worst point lies at ff, -40 C, and every figure equals that of the 24 tables at commit 6e69ec5, so the conditions at 125 C added no worse point. Points 100 mV or more below VDSAT, and points within 5% of the gm/ID peak, where the lookup can't pin the bias, are not compared. The first grid (VDS in 50 mV steps, doc/check_tables.py at commit 4f1e832) missed 1% in saturation for cgd (-2.4%), gm/gds (+1.6%) and cdd (-1.1%) of the 4 um PMOS near VDS 0.275 V, and by up to 76% near VDSAT, which is why the VDS steps were refined. Against the AC currents at 1 um, |VGS| 1 V and |VDS| 1.5 V, the table's cdd is 2.1% low for NMOS (14 aF/um, a drain-source capacitance that PSP reports in no operating-point variable) and 0.5% low for PMOS, and css is 3.9% (NMOS) and 1.2% (PMOS) high, for a reason not yet found.

The check holds every looked-up quantity within 1% of the direct sweep in both groups, and cdd, css and cdg within 5% of the AC currents, a bound set above the unexplained 3.9%. It prints `misses = N` and exits non-zero when a figure is past its bound or missing, a group is empty, or a run or table fails. The run above predates the verdict. A run on the same 40 tables with the verdict in place (`.venv/bin/python doc/check_tables.py --workers 4`, on the sources of the commit that adds the verdict, before it was made) printed the same figures and `misses = 0`, and exited 0 in 47 s. On the single-precision tables of commit ae9aa66, the same command printed the same figures to the last digit, the same point counts and `misses = 0`, and exited 0 in 34 s. With cdg in the tables, the same command with --workers 2 on the sources of commit 5ce717b printed the figures above again, cdg within -0.06% and +0.04% of the direct sweep, cdg 1.4% (NMOS) and 0.9% (PMOS) over the AC drain current of a gate step, and `misses = 0` in 73 s. The kit's gate resistance adds gm Rg Cgg to that current, so the check sets RSHG and RGO to 0 for it. tests/test_check_tables.py runs a slice of it in pytest (NMOS and PMOS at 1 um, mos_tt, every VDS and VSB of the full check, and the AC comparisons) against the same bounds, and tests the verdict with errors just inside and just past each bound.

tests/test_characterise.py compares a table point with a separate ngspice operating point (gm and gds) and AC run, and gm/ID in deep weak inversion with 1/(n UT) from the subthreshold slope of the same sweep (0.8% apart for NMOS at 0.45 um, ss). The lookup at the operating point's gm/ID must land on the grid point, and its cgg and fT are held within 0.01% of the AC gate current (they agree to 3e-7), so an overlap counted twice (+3.8 fF on the 10 um NMOS) fails. At that bias (0.45 um NMOS and 0.40 um PMOS, |VGS| 1 V, |VDS| 1.5 V, VSB 0.4 V) the AC drain and source currents differ from the table's cdd and css by -4.8% and +8.7% (NMOS) and -1.2% and +2.6% (PMOS), so those two are held only to the table's own terms. cdg is held within 3% of the drain current of the gate step, read with the gate resistance off (about 1% under cdg at that bias), so cgd in its place or cdg without its overlap fails.

tests/test_tables.py holds the lookup's cgg, cgs, cgd, cdg, cdd and css within 1 aF/um of the sums of a synthetic model whose terms all differ in size, and its fT against gm/(2 pi C) with C from the model's own sum. It refuses garbled and truncated data files, a missing or garbled .json, data in double precision, in Fortran order, of another shape or layout, a value past the single-precision range when written (3.5e38, while 3.0e38 is stored), and a value that is not finite or not positive in a lookup's stencil, while a lookup whose stencil misses that value goes on. The cases of the sweep reader each run a small characterisation whose output is broken on purpose (a log at 28 C, a row count changed in the log, a raw file one plot short, VDS half a step off the grid), and each must fail with the reader's message and leave no table. Capacitances in farads are compared with an explicit absolute tolerance, because pytest.approx otherwise accepts 1e-12 (1 pF).

## Mismatch fit

For each device, 200 pairs are drawn at three geometries from the kit's mos_tt_mismatch section at 27 C, all in one netlist and one operating point per geometry (each instance draws its own values). The seed is fixed with `.option seed` in the deck, which is the only way this ngspice takes one. Each geometry gets its own seed derived from the fit's seed (11), because with one seed for all the three geometries drew the same random numbers. The threshold difference is read from PSP's vth, and the current-factor part of the current difference is delta beta / beta = delta ID / ID + (gm/ID) delta VTH, at |VGS| 0.9 V and |VDS| 1.5 V.

| geometry | W (um) | L (um) | term it isolates |
|---|---|---|---|
| narrow | 0.5 | 10 | width draw |
| short | 10 | 1 | length draw |
| square | 1 | 1 | area |

The threshold coefficient is fitted as sigma(delta VTH) squared = 2 A_VT squared / (W L), and the current factor as 2 (A_beta squared / (W L) + dW squared / W squared + dL squared / L squared). Each coefficient carries its sampling error.

| device | A_VT (mV um) | A_beta (% um) | dW (nm) | dL (nm) |
|---|---|---|---|---|
| sg13_hv_nmos | 7.06 +- 0.20 (kit 7) | 0.53 +- 0.06 (kit 0.5) | 2.72 +- 0.18 (kit 3) | 3.56 +- 0.26 (kit 3) |
| sg13_hv_pmos | 4.67 +- 0.14 (kit 4.5) | 0.39 +- 0.05 (kit 0.4) | 2.75 +- 0.16 (kit 3) | 2.86 +- 0.20 (kit 3) |

The width and length terms are effective values, because the model's current factor moves by 0.90 to 0.92 times dW/W and by 1.04 to 1.12 times dL/L. The fits are stored as build/tables/{device}_mismatch.json. tests/test_mismatch.py holds the threshold coefficients within 10% of the kit's per-instance values, checks that the fit recovers known coefficients from synthetic sigmas, and that a fixed seed repeats every sample while another seed changes them.

The coefficients above are those of `make tables` at commit dc6db19.

## Memory

Every command must stay under 1 GB of peak resident memory. The first release read every table whole into float64 arrays and kept the smooth quantities of the whole grid beside them. By the report that set the budget, the walk (`bugsizer size miller --spec specs/miller.toml --model gmid`) peaked at 5.09 GB and `make tables` at about 5 GB at commit 3f7c8b8, where the plots held every table of the run whole. We did not measure that commit again.

The walk now maps the tables it opens and touches only the stencils of its lookups. The single-precision tables left the walk's design point for specs/miller.toml unchanged in every drawn width, length, finger count, unit count and current, and moved its predictions in the sixth digit (the input noise at 1 MHz 8.71186 against 8.71187 nV/rtHz), in a walk on float64 copies of the old tables in the new layout beside one on the new tables, on the sources of commit bd60751. `make tables` keeps one ngspice run per worker, but the raw files are read and the tables written by two threads of their own. glibc gives every thread that allocates its own arena, which keeps the freed raw file and table of that thread (about 60 MB). In a trial before commit bd60751 was made (one length per device, every condition, eight workers, no plots or fit), reading on each worker peaked at 430 MB and reading on two threads at 200 MB.

`make benchmark-memory` (doc/benchmark_memory.py) runs each target in a fresh build folder under build/ and reads the peak from a fresh interpreter that only starts the target. At commit ae9aa66, on this machine (nproc 8) while other jobs ran, it printed `misses = 0` and:

| command | peak resident memory (MB) | wall time (s) |
|---|---|---|
| make tables | 294 | 108.6 |
| make design | 188 | 55.8 |
| make layout | 188 | 51.7 |
| bugsizer layout build/miller | 122 | 0.6 |

make layout runs the walk again, because design is a phony target, so the last row times the layout alone on the same design point. A peak is ru_maxrss, the largest resident set of any one process (the command or a run that it waited for), not the sum over processes. Each ngspice run of `make tables` peaks at 15 MB beside it (`/usr/bin/time -f %M ngspice -b deck.sp` on the decks of the 1 um NMOS at mos_tt and the 4 um PMOS at mos_ff and -40 C, commit ae9aa66).

tests/test_memory.py holds the walk and a slice of `make tables` under 1 GB with the same measurement. The slice takes the Makefile's characterise command, plots and fit included, with just enough lengths that its runs fill a pool of one worker per core, as wide as that of `make tables`. On this machine that is one length and 10 runs. At commit ae9aa66 (`.venv/bin/pytest -q -s tests/test_memory.py -k budget`) the slice peaked at 205 MB against 294 MB for the full command, whose plots draw ten lengths each, and the walk at 160 MB in 50.8 s. The measurement itself is tested with a child that fills 200 MB, children of 60 MB and 100 MB against a limit of 100 MB, a large and a small child in both orders, a missing and a failing command, and garbled output of the interpreter that measures.

## Run time

| run | wall time |
|---|---|
| full command, 24 tables and the fit (30 ngspice runs), 2 workers pinned to 2 cores | 94.5 s |
| one plain ngspice DC sweep of the same grid, one device | 8.3 s |
| ratio | 11.4 |

The target is the full command within 2 minutes on 2 cores. Both times were measured for the 24 tables of mos_tt, mos_ss and mos_ff in one run of `taskset -c 0,1 .venv/bin/python doc/benchmark_characterise.py --workers 2` at commit 6e69ec5, while other jobs ran on the machine's other cores. A second run straight after took 95.9 s beside a plain sweep of 6.2 s. With every core of this machine (nproc 8), `make tables` took 39.7 s at the same commit.

The same benchmark for the 40 tables of the six locked corners, `taskset -c 0,1 .venv/bin/python doc/benchmark_characterise.py --workers 2` at commit 13a7504, took 130.9 s (46 ngspice runs) beside a plain sweep of 5.8 s, a ratio of 22.6 for 40 tables instead of 24. That misses the 2-minute target by 11 s, while other jobs ran on the machine's other cores. The command of `make tables` with `--workers 4` added took 106.4 s for the 40 tables, the fit and the plots, and wrote its last table after 85.1 s, also beside other simulations.

The walk needs the ten lengths of `make tables`, 100 tables in all. That command took 121 s with every core of this machine (nproc 8) on the Makefile of commit d774ee0 before it was committed, while a CI run and other simulations shared the cores. It was not timed on 2 cores, where the 2-minute target is missed by more than before, about two and a half times the 40 tables.
