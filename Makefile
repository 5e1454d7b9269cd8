# gamlay: primitives, benches and sign-off on the IHP SG13G2 kit

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)

VENV ?= $(HOME)/.cache/gamlay/venv
PYTHON := $(VENV)/bin/python3
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

BENCHES := ft sp noise dc p1db
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem exits 1 with no netlist where HOME has no .xschem, and where many start in one second
XSCHEM := mkdir -p $(HOME)/.xschem && XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/xschem:$(CURDIR)/xschem \
	xschem -n -s -q -x --rcfile $(XSCHEMRC)
XSCHEM_TCL := set undo_type memory

.PHONY: all prims stages lna benches models update-benches update-models update-digests signoff test clean study-nfmin study-stage1 \
	cace datasheet \
	study-coils bench-coils update-fit study-lna study-sweep study-coil-grid study-p1db
.DELETE_ON_ERROR:

all: prims stages benches

# PRIMS, the cells of gamlay/cells.py, which make reads again once this file is written
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include build/cells.mk
endif

build/cells.mk: gamlay/cells.py $(VENV)/installed
	@mkdir -p $(@D)
	cells=$$($(PYTHON) -m gamlay.cells) && extracted=$$($(PYTHON) -m gamlay.cells --extracted) && \
	  printf 'PRIMS := %s\nEXTRACTED := %s\n' "$$cells" "$$extracted" >$@

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

build/drawn: $(wildcard gamlay/*.py gamlay/inductor/*.py) $(VENV)/installed
	$(PYTHON) -m gamlay.build build $(PRIMS)
	touch $@

# The simulation form of each device, not the kit's lvs_format, which writes an npn13G2 of Nx emitters
# as m=Nx devices of one emitter: LVS takes both, and --schematic runs then simulate the drawn device.
build/netlist/%.spice: build/drawn
	@mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set top_is_subckt 1' -o $(CURDIR)/build/netlist -N $*.spice build/xschem/$*.sch >build/netlist/$*.log 2>&1
	sed -i 's|$(CURDIR)/||g' $@

build/lef/%.lef: build/drawn scripts/lef.tcl
	@mkdir -p $(@D)
	CELL=$* GDS=build/gds/$*.gds LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) scripts/lef.tcl >build/lef/$*.log 2>&1

# gamlay's own extraction of each cell that holds an inductor: the kit's LVS deck and the coil model
build/extracted/%.spice: build/drawn build/netlist/%.spice
	@mkdir -p $(@D)
	$(PYTHON) -m gamlay.extract build/gds/$*.gds $* build/netlist/$*.spice $@

prims: $(PRIMS:%=build/netlist/%.spice) $(PRIMS:%=build/lef/%.lef) $(EXTRACTED:%=build/extracted/%.spice) models

# the coil model's subcircuit, from the committed fit; update-models copies it to the committed models/
build/models/inductor.lib: $(wildcard gamlay/inductor/*.py) models/coil_fit.toml $(VENV)/installed
	@mkdir -p $(@D)
	$(PYTHON) -m gamlay.inductor.library $@

models: build/models/inductor.lib

update-models: models
	cp build/models/inductor.lib models/

# the model's closed forms fitted again to the committed solve table; after make study-coils
update-fit: $(VENV)/installed
	$(PYTHON) -m gamlay.inductor.fit models/coil_fit.toml

# the LNA and its stages, netlisted from their hand-drawn schematics as subcircuits
STAGES := stage1 stage2 stage3 lna

build/stages/%.spice: xschem/%.sch xschem/%.sym build/drawn
	@mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set top_is_subckt 1' -o $(CURDIR)/build/stages -N $*.spice $< >build/stages/$*.log 2>&1
	sed -i 's|$(CURDIR)/||g' $@

stages: $(STAGES:%=build/stages/%.spice) models

build/stages/lna.spice: $(filter-out xschem/lna.sch,$(wildcard xschem/stage*.sch xschem/stage*.sym))

lna: build/stages/lna.spice models

# testbenches netlisted to build/benches; update-benches copies them to the committed benches/
build/benches/%.spice: xschem/%_tb.sch build/drawn
	@mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o $(CURDIR)/build/benches -N $*.spice $< >build/benches/$*.log 2>&1
	sed -i 's|$(CURDIR)/||g' $@

benches: $(BENCHES:%=build/benches/%.spice)

update-benches: benches
	cp $(BENCHES:%=build/benches/%.spice) benches/

# writes tests/cases/drawings.digest again; only after a drawing was changed on purpose
update-digests: $(VENV)/installed
	$(PYTHON) -m gamlay.digest tests/cases/drawings.digest

# the studies, outside CI
STUDY_JOBS ?= 2

study-nfmin: $(VENV)/installed
	PATH=$(VENV)/bin:$$PATH $(PYTHON) -m studies.nfmin_sizing.study build/study/nfmin_sizing doc/nfmin_sizing --jobs $(STUDY_JOBS)

# the stage-1 study, outside CI: its tables and plots go to doc/stage1
study-stage1: $(VENV)/installed stages
	$(PYTHON) -m studies.stage1.study build/study/stage1 doc/stage1 --jobs $(STUDY_JOBS)

# the LNA study, outside CI: its tables and plots go to doc/lna
study-lna: $(VENV)/installed lna
	$(PYTHON) -m studies.lna.study build/study/lna doc/lna --jobs $(STUDY_JOBS)

# the sp and noise benches of sign-off against the LNA study's sweeps and finer ones, outside CI: doc/benches/sweep.md
study-sweep: $(VENV)/installed lna
	$(PYTHON) -m studies.sweep.study build/study/sweep doc/benches --jobs $(STUDY_JOBS)

# the compression bench against each of its levels held for 36 ns, outside CI: doc/benches/p1db.md
study-p1db: $(VENV)/installed benches
	$(PYTHON) -m studies.p1db.study build/study/p1db doc/benches --jobs $(STUDY_JOBS)

# the coil solve, outside CI: the table that the coil model is fitted to; one BLAS thread a worker
SOLVE_ENV := OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1

study-coils: $(VENV)/installed
	$(SOLVE_ENV) $(PYTHON) -m studies.coil_solve.study build/study/coil_solve models/coil_solve.csv --jobs $(STUDY_JOBS)

# the solve's refinement and its greatest coil, on one core: times and memory into doc/inductors/
bench-coils: $(VENV)/installed
	$(SOLVE_ENV) $(PYTHON) -m studies.coil_solve.benchmark build/study/coil_bench doc/inductors/benchmark.md

# coils and stubs of odd grid steps, each judged by signoff's DRC alone, outside CI: doc/inductors/odd_grid.md
study-coil-grid: $(VENV)/installed
	$(PYTHON) -m studies.coil_grid.study build/study/coil_grid doc/inductors/odd_grid.md --jobs $(STUDY_JOBS)

# CACE's characterisation of the LNA's schematic, outside CI: build/cace/results.json
CACE_JOBS ?= 2

cace: lna benches
	$(PYTHON) -m gamlay.characterise.run --jobs $(CACE_JOBS)

# the datasheet, from the last signoff run on rx60 and the last make cace, both on a committed tree
datasheet: $(VENV)/installed
	$(PYTHON) -m gamlay.datasheet

signoff: all
	@failed=0; for config in $(CONFIGS); do \
	  PATH=$(VENV)/bin:$$PATH signoff run $$config || failed=1; \
	done; exit $$failed

test: all
	$(PYTHON) -m pytest -q -rx tests
	$(MAKE) signoff

clean:
	rm -rf build
