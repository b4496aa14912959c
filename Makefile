PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS ?= $(shell nproc)

CELLS := gm_pair lo_quad band_switch match_cap bias_res fal_load bleeders bias_mirror
RING_CELLS := gm_pair lo_quad bias_mirror
NITILE := $(wildcard nitile/*.tcl)
LEAVES := $(wildcard leaves/*.mag) leaves/leaves.tcl

.PHONY: all check check-ring test leaves $(CELLS:%=check-%)

# kept when only a test cell's checks are made
.PRECIOUS: build/gds/%.gds

all: $(CELLS:%=build/gds/%.gds)

# mag, gds, lef and the reference netlist come out of one Magic run
build/gds/%.gds: specs/%.tcl $(NITILE) $(LEAVES)
	@mkdir -p build
	NITILE_SPEC=$< $(MAGIC) nitile/build.tcl > build/$*.build.log 2>&1 \
		|| { cat build/$*.build.log; exit 1; }

# redraws the committed leaves
leaves:
	$(MAGIC) leaves/draw.tcl

build/check/%/extracted: build/gds/%.gds checks/flatten.py checks/extract.tcl
	rm -rf build/check/$*
	mkdir -p build/check/$*
	klayout -b -r checks/flatten.py -rd source=$< \
		-rd target=build/check/$*/$*_flat.gds -rd name=$*_flat
	CHECK_CELL=$* $(MAGIC) checks/extract.tcl > build/$*.extract.log 2>&1 \
		|| { cat build/$*.extract.log; exit 1; }
	touch $@

check: $(CELLS:%=check-%)

$(CELLS:%=check-%): check-%: build/check/%/extracted
	tclsh checks/centroid.tcl specs/$*.tcl build/check/$*/$*.mag build/check/$*/$*_flat.ext
	tclsh checks/edges.tcl specs/$*.tcl build/check/$*/$*.mag build/check/$*/$*_flat.ext
	$(if $(filter $*,$(RING_CELLS)),tclsh checks/ring.tcl build/check/$*/$*.mag \
		build/check/$*/$*_flat.mag build/check/$*/$*_flat.ext)

check-ring: $(RING_CELLS:%=build/check/%/extracted)
	status=0; for cell in $(RING_CELLS); do \
		tclsh checks/ring.tcl build/check/$$cell/$$cell.mag build/check/$$cell/$${cell}_flat.mag \
			build/check/$$cell/$${cell}_flat.ext || status=1; \
	done; exit $$status

test: all
	tclsh tests/all.tcl
	$(MAKE) check
	signoff run signoff/rxfe.toml -j $(JOBS)
	python3 crosscheck/gain.py build/signoff/rxfe/spec/op/tt/run.log \
		build/signoff/rxfe/spec/conv/tt/run.log
	python3 crosscheck/s11.py --fixture benches/fixture.inc \
		--switch studies/band_switch/report.md \
		--card $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice \
		--match-cap build/netlist/match_cap.spice build/signoff/rxfe/spec/sparam/tt
	@echo "signoff/pending:"
	@cat signoff/pending

# twotone against 300 ns of settling on the extracted cells at tt and ss,
# outside CI; rewrites studies/settling/report.md
.PHONY: study-settling
study-settling: all
	signoff extract signoff/rxfe.toml
	JOBS=$(JOBS) bash studies/settling/run.sh

# band switch sizing study
.PHONY: study-switch
study-switch:
	PDK_ROOT=$(PDK_ROOT) tclsh studies/band_switch/size.tcl -jobs $(JOBS)

# xschem symbols of the tiled cells and the front end schematic. xschem writes
# into $HOME/.xschem, so it gets a HOME under build/ (CI runs with none).
SCHEMATIC_CELLS := band_switch match_cap bias_res gm_pair lo_quad fal_load bleeders bias_mirror
XSCHEM := HOME=$(CURDIR)/build/xschem/home PDK_ROOT=$(PDK_ROOT) xschem -q -x -r \
	--rcfile rxfe/xschemrc --tcl 'set undo_type memory'

.PHONY: schematic
all: schematic
schematic: $(CELLS:%=build/sym/%.sym) build/netlist/rxfe.spice

build/sym/%.sym: build/gds/%.gds nitile/symbol.tcl
	tclsh nitile/symbol.tcl build/netlist/$*.spice $@

# xschem exits 0 when a symbol is missing or garbled, so its log is read too
build/netlist/rxfe.spice: rxfe/rxfe.sch rxfe/xschemrc $(SCHEMATIC_CELLS:%=build/sym/%.sym)
	@mkdir -p build/xschem/home/.xschem build/netlist
	rm -f build/xschem/rxfe.spice
	$(XSCHEM) -n -s -o build/xschem -N rxfe.spice $< > build/rxfe.xschem.log 2>&1 \
		|| { cat build/rxfe.xschem.log; exit 1; }
	@! grep -E 'Warning|Error|not found|IS MISSING|malformed|unable to open' \
		build/rxfe.xschem.log build/xschem/rxfe.spice
	@test "$$(grep -ci '^\.subckt' build/xschem/rxfe.spice)" = 1 \
		|| { echo "build/xschem/rxfe.spice holds more than the rxfe subcircuit"; exit 1; }
	mv build/xschem/rxfe.spice $@

# The core benches at five corners on rxfe.spice with every built cell's
# extraction in place of its schematic. Outside CI: figures go to
# doc/front_end.md with the run that made them.
.PHONY: extracted-cells
extracted-cells: all
	signoff extract signoff/rxfe.toml
	signoff sim signoff/rxfe_cells.toml op conv twotone sparam sparam5 --schematic -j $(JOBS)

# Wiring capacitance of the RF and IF nets in each cell that carries them,
# from the C-only extractions that make extracted-cells writes. Outside CI.
WIRING := gm_pair:drain_p lo_quad:drain_p bleeders:drain_p \
	gm_pair:drain_n lo_quad:drain_n bleeders:drain_n \
	lo_quad:ifp fal_load:ifp lo_quad:ifn fal_load:ifn \
	gm_pair:gate_p bias_res:gp gm_pair:gate_n bias_res:gn
.PHONY: wiring
wiring:
	@for pair in $(WIRING); do \
		echo "$${pair%%:*}:"; \
		python3 studies/wiring/net_cap.py build/extracted/$${pair%%:*}.spice $${pair#*:} || exit 1; \
	done

# gm_pair's current at op's pin voltages, rc-extracted and as a schematic.
# Outside CI.
.PHONY: gm-source
gm-source: build/gds/gm_pair.gds
	signoff sim signoff/gm_pair_rc.toml source --corner tt
	signoff sim signoff/gm_pair_rc.toml source --corner tt --schematic
