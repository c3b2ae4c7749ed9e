VENV ?= .venv
BUGSIZER = $(VENV)/bin/bugsizer
BUILD = build/miller
HAND_POINT = tests/cases/miller-hand.toml
SQUARE = build/square
SQUARE_PARAMS = tests/cases/sg13g2_square_law.toml

.PHONY: all tables design hand-point netlist layout signoff prelayout hand crossings test cells pictures clean \
	square-params square-point verify invgain-plot trim benchmark-memory cases

all: signoff

$(BUGSIZER): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

# Tables of every length that the gm/ID walk may choose, made once per change of their sources
TABLES = build/tables/made
tables: $(TABLES)

$(TABLES): $(BUGSIZER) bugsizer/characterise.py bugsizer/mismatch.py bugsizer/tables.py signoff/miller.limits.toml
	$(BUGSIZER) characterise --device sg13_hv_nmos,sg13_hv_pmos --L 0.45,0.5,0.6,0.7,0.8,1,1.5,2,3,4 --corners mos_tt,mos_ss,mos_ff,mos_sf
	touch $@

# The design point of the block: the gm/ID walk
design: $(TABLES)
	$(BUGSIZER) size miller --spec specs/miller.toml --model gmid --out $(BUILD)

# The earlier hand point, in place of the walk's, for studies of it
hand-point: $(BUGSIZER)
	$(BUGSIZER) design $(HAND_POINT) $(BUILD)

netlist: design
	$(BUGSIZER) netlist $(BUILD)

layout: design
	$(BUGSIZER) layout $(BUILD)

signoff: $(TABLES) netlist layout
	signoff run signoff/miller.toml
	$(MAKE) prelayout

# Own check: the extracted core with the kit's pre_layout flag restored
prelayout: $(BUGSIZER)
	$(BUGSIZER) prelayout build/signoff/miller/netlists/miller.spice

# Hand point: single-device sweeps, the RC rule and the offset budget
hand: $(BUGSIZER)
	$(VENV)/bin/python specs/hand/sweep.py

# Corner crossings, outside CI; the run's verdict counts for nothing, because the
# study judges only the loop, gain and supply figures that its table prints
crossings: netlist layout
	$(VENV)/bin/python doc/crossings.py config signoff/crossings.toml
	-signoff run signoff/crossings.toml --only spec
	$(VENV)/bin/python doc/crossings.py table build/signoff/crossings/spec/values.csv

# The walk's tests read the tables, and the square-law fit reads the walk's design point
test: netlist
	$(VENV)/bin/pytest -q

# SQUARE-LAW POINT
# Process parameters fitted from the tables at the walk's bias, and the lecture's walk with them
square-params: netlist
	$(VENV)/bin/python doc/fit_square_law.py $(BUILD)/design.toml build/tables > $(SQUARE_PARAMS)

square-point: $(BUGSIZER)
	$(BUGSIZER) size miller --spec specs/miller.toml --model square-law --params $(SQUARE_PARAMS) --out $(SQUARE)

# Predictions against simulation, outside CI; both at schematic level
verify: netlist square-point
	$(BUGSIZER) verify $(BUILD) --corners tt,ss,ff --mc 40 --seed 11 --extracted ''
	$(BUGSIZER) verify $(SQUARE) --corners tt,ss,ff --mc 40 --seed 11 --extracted ''

# The trim search on 40 mismatch samples, on the extracted core when it is newer than the design point
trim: netlist
	$(BUGSIZER) trim $(BUILD) --mc 40 --seed 11

invgain-plot: netlist
	$(VENV)/bin/python doc/plot_invgain.py $(BUILD)/miller.spice doc/miller_invgain.png

# Peak memory and wall time of make tables, design and layout, each in a fresh build folder, outside CI
benchmark-memory: $(BUGSIZER)
	$(VENV)/bin/python doc/benchmark_memory.py

# SPECIFICATIONS OF OUR OWN, outside CI
# Each case of tests/cases/spec_*.toml is walked, drawn and judged after extraction in its own
# folder; the run's verdict counts for nothing, because the table prints every row's margin.
CASES = gbw5_cl5 gbw10_cl20 gbw20_cl10

case-%: $(TABLES)
	$(BUGSIZER) size miller --spec tests/cases/spec_$*.toml --model gmid --out build/cases/$*
	$(BUGSIZER) netlist build/cases/$*
	$(BUGSIZER) layout build/cases/$*
	$(VENV)/bin/python doc/cases.py config $*
	-signoff run build/cases/$*/signoff.toml --only drc,lvs,pex,spec
	-$(BUGSIZER) prelayout build/signoff/case_$*/netlists/miller.spice --limits build/cases/$*/limits.toml \
		--out build/cases/$*/prelayout

cases: $(addprefix case-,$(CASES))
	$(VENV)/bin/python doc/cases.py table $(CASES)

# COMMITTED VIEWS
cells: netlist
	cp $(BUILD)/miller.spice $(BUILD)/miller_pair.spice $(BUILD)/miller_mirror.spice $(BUILD)/miller_trim.spice cells/

pictures: layout
	klayout -zz -r doc/render_layout.py -rd gds=$(BUILD)/miller_pair.gds -rd png=doc/miller_pair.png
	klayout -zz -r doc/render_layout.py -rd gds=$(BUILD)/miller_mirror.gds -rd png=doc/miller_mirror.png
	klayout -zz -r doc/render_layout.py -rd gds=$(BUILD)/miller.gds -rd png=doc/miller.png
	klayout -zz -r doc/render_layout.py -rd gds=$(BUILD)/miller_trim.gds -rd png=doc/miller_trim.png

clean:
	rm -rf build
