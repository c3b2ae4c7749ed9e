# bugsizer

bugsizer sizes a two-stage Miller op-amp on IHP SG13G2 from a written specification, and carries the design point through schematic and layout to sign-off. The block it builds is the proof: CI draws it from the design point on every run and judges it with `signoff`.

The op-amp uses the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos at 3.0 V to 3.3 V. The specification is locked in signoff/miller.limits.toml. The design note is doc/miller.md, the device tables are described in doc/characterise.md, the sizing walk in doc/sizing.md, the walk's predictions against simulation in doc/verify.md and the corner-crossing study in doc/crossings.md.

## On a fresh machine

The machine needs Python 3.11 as `python3`, ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`, which the project needs and does not ship. `.ci/run` installs the rest (make and rsync from Debian, the Python packages into .venv) and then runs the two commands below.

    make test        # tables and the walk's netlist first, then pytest: design point, netlist, layout, benches, tables, walks, verify
    make signoff     # tables, the gm/ID walk's design point, netlist, layout, signoff run signoff/miller.toml with its faults, then make prelayout

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints. The core is extracted with wire resistance, and our own pre_layout check runs after the sign-off run and fails CI when gbw or phase_margin misses its limit there (its 'tool:' row in signoff/pending says why it stands in).

## Commands

| command | reads | writes |
|---|---|---|
| `bugsizer characterise --device sg13_hv_nmos,sg13_hv_pmos --L 0.45,0.5,0.6,0.7,0.8,1,1.5,2,3,4 --corners mos_tt,mos_ss,mos_ff,mos_sf` | the kit's models, the locked corners | build/tables: a gm/ID table per device, length and (section, temperature, supply) of the locked corners (single-precision .npy data with its .json metadata), mismatch fits, plots |
| `bugsizer size miller --spec specs/miller.toml --model square-law --params tests/cases/lecture_params.toml` | specification, process parameters and choices | the printed walk and hypotheses, build/miller/design.toml |
| `bugsizer size miller --spec specs/miller.toml --model gmid` (`make design`) | specification, the tables of every locked corner, specs/miller-gmid.toml | the printed walk, its hypotheses and predictions at every locked corner, build/miller/design.toml with the inputs' SHA-256 sums |
| `bugsizer design tests/cases/miller-hand.toml build/miller` (`make hand-point`) | a typed design point | build/miller/design.toml, after checking it |
| `bugsizer netlist build/miller` | build/miller/design.toml | miller.spice (core), miller_pair.spice, miller_mirror.spice, miller_trim.spice |
| `bugsizer layout build/miller` | build/miller/design.toml | miller.gds (core), miller_pair.gds, miller_mirror.gds, miller_trim.gds |
| `bugsizer prelayout build/signoff/miller/netlists/miller.spice` (`make prelayout`) | the core extracted by `signoff run`, the locked limits or those of a case (`--limits`) | the loop bench at every locked corner with the kit's pre_layout=1 restored, the gbw and phase_margin rows held to their limits |
| `bugsizer trim build/miller --mc 40 [--seed 11]` (outside CI) | a design point, the extracted netlist when it is newer | the trim search on each mismatch sample at tt: untrimmed offset, code and residual per sample, build/miller/trim.csv and a histogram; exit 1 when a sample fails |
| `bugsizer verify build/miller --corners tt,ss,ff --mc 40 --seed 11` (`make verify`, outside CI) | a design point, the benches | every prediction beside its simulated value and error per corner, the offset sigma over the mismatch samples at tt, build/miller/verify.json, Bode plots and the offset histogram; exit 1 when a run fails |
| `.venv/bin/python doc/fit_square_law.py build/miller/design.toml build/tables` (`make square-params`) | the walk's design point, the tt tables, the mismatch fits | square-law process parameters of SG13G2 at the walk's bias, tests/cases/sg13g2_square_law.toml |
| `make hand` (specs/hand/sweep.py) | tests/cases/miller-hand.toml, the kit's models | the single-device sweeps of the hand point at every locked corner, RC against 1/gm5 and the RC rule, the offset budget |
| `make cases` (doc/cases.py, outside CI) | tests/cases/spec_*.toml, the locked limits, the tables | each specification of our own walked, drawn and judged by `signoff run --only drc,lvs,pex,spec` under build/cases, with a limits table made from the locked one and the case's GBW, load, phase margin and supply current; a table of every row's worst figure and margin beside the walk's prediction |
| `.venv/bin/python doc/benchmark_memory.py` (`make benchmark-memory`, outside CI) | the sources, the kit | peak resident memory and wall time of make tables, make design and make layout, each in a fresh build folder under build/; exit 1 when one passes 1 GB |
| `make crossings` (doc/crossings.py) | the locked limits, the core | signoff/crossings.toml, `signoff run` of it at every crossing (outside CI), the table of doc/crossings.md |

The netlist writer and the layout generator read the design point independently, so LVS compares two separate paths from the same numbers. The committed schematics in cells/ are generated (`make cells`) and must equal a fresh build (`[[rebuilt]]` in signoff/miller.toml).

## Packages

numpy, scipy, spicelib, jinja2, klayout (for klayout.db and the kit's PCells), matplotlib and pytest all come from PyPI under their own names. spicelib reads ngspice's raw files. bugsizer starts ngspice itself (`bugsizer.ngspice.run`), one thread per run, with ngspice's own iteration limits written into each run's .spiceinit. A run fails on an error line and on an analysis that ngspice aborted part way (`Timestep too small`, `simulation(s) aborted`), and a run still going after 300 s is killed with its children and reported as an error. The real runs take under 8 s, so that guard only catches a hang.

## Layout of the repository

| path | contents |
|---|---|
| bugsizer/ | the package |
| specs/ | the specification, the gm/ID walk's choices, and the sweeps behind the earlier hand point |
| cells/ | generated schematics of the core and its central cells |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest cases, fixtures, fault patches |
| doc/ | design note, device tables, sizing walk, design review table, pictures |
