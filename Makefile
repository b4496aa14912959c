PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS ?= $(shell nproc)

CELLS := gm_pair lo_quad band_switch match_cap bias_res
RING_CELLS := gm_pair lo_quad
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
	@echo "signoff/pending:"
	@cat signoff/pending

# band switch sizing study
.PHONY: study-switch
study-switch:
	PDK_ROOT=$(PDK_ROOT) tclsh studies/band_switch/size.tcl -jobs $(JOBS)
