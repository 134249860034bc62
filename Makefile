PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
# every step prints its wall time and the core-seconds of all its processes
STEP = $(PYTHON_EXE) -m daslice.steptime
TIME = $(STEP) $@ --
CHARACTERIZE = $(STEP) "characterisation of $(1)" -- \
	$(PYTHON) -m daslice.characterize signoff/$(1).toml --out build/lib

.PHONY: all gds lef columns schematics extract lib verilog picture datasheets views test pytest golden sharpening \
	signoff study reference reference-sta reference-crosscheck datasheet_check boundary_check \
	lib_check clean

all: gds lef lib verilog picture datasheets

$(PYTHON):
	$(TIME) sh -c '$(PYTHON_EXE) -m venv --system-site-packages $(VENV) && \
		$(VENV)/bin/pip install --quiet pytest scikit-image==0.26.0'

gds: $(PYTHON) columns
	$(TIME) $(PYTHON) -m daslice.build gds --out build/gds

lef: $(PYTHON) columns
	$(TIME) $(PYTHON) -m daslice.build lef --out build/lef

# GDS and LEF of every column in build/gds and build/lef, its CDL and Verilog in build/columns
columns: $(PYTHON)
	$(TIME) $(PYTHON) -m daslice.column --out build

# the committed column schematics, which copy the slices' own CDL
schematics: columns
	for schematic in build/columns/*.cdl; do cp $$schematic cells/$$(basename $$schematic .cdl)/; done

# netlists of signoff extract, which the characteriser and signoff's own runs simulate
extract: gds
	$(TIME) signoff extract signoff/daslice.toml

# Liberty of every cell at the VDD corners and of the approximate slices at the VDDL corners. It is redone
# only when a generator, a schematic, a model, the rule table or the characteriser changes.
LIB_INPUTS = $(filter-out %/column.py %/steptime.py %/reference.py %/datasheet.py %/sharpen.py \
	cells/daslice_rca8_% lef/daslice_rca8_% signoff/daslice_study% signoff/daslice_release2% signoff/reference%, \
	$(wildcard daslice/*.py daslice/cells/*.py daslice/characterize/*.py rules/*.toml cells/*/*.cdl \
	cells/*/*.v lef/*.lef signoff/*.toml))
lib: build/lib/.characterized

build/lib/.characterized: $(LIB_INPUTS)
	$(MAKE) extract
	rm -rf build/lib
	$(call CHARACTERIZE,daslice)
	$(call CHARACTERIZE,daslice_low)
	touch $@

# cell models with the specify block taken from the typical Liberty,
# the approximate slices' models for the low rows, with the delays of the typical VDDL Liberty,
# and the columns' structural models beside them
verilog: $(PYTHON) columns
	rm -rf build/verilog build/verilog_low
	$(TIME) sh -c '$(PYTHON) -m daslice.characterize.specify lib/daslice__tt_025C_1v80.lib --cells-dir cells \
		--out build/verilog && \
		$(PYTHON) -m daslice.characterize.specify lib/daslice_low__tt_025C_1v20.lib --cells-dir cells \
		--out build/verilog_low && \
		cp build/columns/*.v build/verilog/' 

# our level shifter and isolation cell beside the kit's, at one scale
picture: gds
	$(TIME) $(PYTHON) -m daslice.picture --gds build/gds --out build/pictures/boundary_cells.png

# a one-page datasheet of every cell from the committed views and doc/datasheets/signoff_figures.csv, with its
# layout picture beside it (not committed)
datasheets: $(PYTHON) gds
	rm -rf build/datasheets
	$(TIME) $(PYTHON) -m daslice.datasheet pages --out build/datasheets --gds build/gds

# refresh the committed LEF, Liberty, Verilog models, column schematics and datasheets from their builds
views: lef lib schematics
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(MAKE) verilog
	for model in build/verilog/*.v; do mkdir -p cells/$$(basename $$model .v); \
		cp $$model cells/$$(basename $$model .v)/; done
	for model in build/verilog_low/*.v; do mkdir -p cells/$$(basename $$model .v)/low; \
		cp $$model cells/$$(basename $$model .v)/low/; done
	$(MAKE) datasheets
	mkdir -p doc/datasheets
	cp build/datasheets/*.rst doc/datasheets/
	# a new specify block changes no function, so the Liberty just built stays current
	touch build/lib/.characterized

test: pytest golden sharpening signoff
	$(MAKE) datasheet_check
	$(MAKE) boundary_check
	$(MAKE) lib_check

pytest: $(PYTHON)
	$(TIME) $(PYTHON) -m pytest -q tests

# error figures of every Table 1 adder, as doc/error_metrics.rst holds them
golden: $(PYTHON)
	$(TIME) $(PYTHON) -m daslice.golden

# PSNR and MSSIM of the sharpening filter for every Table 1 adder, as doc/sharpening_results.rst holds them
sharpening: $(PYTHON)
	$(TIME) $(PYTHON) -m daslice.sharpen --check

signoff: gds lef lib verilog datasheets
	$(STEP) "signoff run daslice" -- signoff run signoff/daslice.toml
	$(STEP) "signoff run daslice_low" -- signoff run signoff/daslice_low.toml

# the study columns: drawn checks, logic, their column benches, the comparison with the synthesised references
# and the planted fault of the study
study: gds lef verilog reference
	$(TIME) signoff run signoff/daslice_study.toml
	$(MAKE) reference-sta

# The synthesised reference adders (python -m daslice.reference names), each in its own run folder, and the six
# runs share the cores: the flow, signoff's checks that fit a combinational block (README), and Magic's netlist
REFERENCES = ref_rca8_exact ref_rca8_afa4_nab4 ref_rca8_afa5_nab4 ref_rca8_afa6_nab4 ref_rca8_ama1_nab4 \
	ref_rca8_loa_nab4
REFERENCE_CORES = $(shell n=$$(nproc); echo $$(( (n + 5) / 6 )))
REFERENCE_CHECKS = placement,macros,grid,antenna,routing,drc,lvs,size,structure,equiv,rtl
reference: $(PYTHON)
	$(TIME) $(MAKE) -j6 $(addprefix reference-,$(REFERENCES))

reference-%: $(PYTHON)
	rm -rf build/reference/$* build/signoff/$*
	$(PYTHON) -m daslice.reference sources $* --out build/reference/$*/src
	# the flow runs serially within itself, outside this make's job server
	$(STEP) "flow of $*" -- sh -c 'env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/reference/config.mk REFERENCE=$* WORK_HOME=$(CURDIR)/build/reference/$* \
		NUM_CORES=$(REFERENCE_CORES) > build/reference/$*/flow.log 2>&1' || (tail -20 build/reference/$*/flow.log; exit 1)
	$(STEP) "signoff of $*" -- signoff run signoff/reference.toml -D variant=$* --only $(REFERENCE_CHECKS)
	$(PYTHON) -m daslice.reference extract $*

# OpenSTA's worst delay and report_power of every routed reference at tt, into benches/reference/sta.csv. It
# reads the flow runs as they stand and starts none.
reference-sta: $(PYTHON)
	$(TIME) $(PYTHON) benches/reference/sta.py

# sta.csv against the comparison bench's figures in benches/reference/results.csv
reference-crosscheck: $(PYTHON)
	$(TIME) $(PYTHON) benches/reference/crosscheck.py

# the datasheets' table of signoff's figures against the last runs of both configurations
datasheet_check: $(PYTHON)
	$(TIME) $(PYTHON) -m daslice.datasheet current

# figures of the last signoff run's boundary bench against second decks and hand calculations
BOUNDARY_CELLS = daslice_lsbuf_lh daslice_iso0 daslice_cma sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
boundary_check: $(PYTHON)
	$(TIME) sh -c 'signoff extract signoff/daslice.toml $(BOUNDARY_CELLS) && \
		$(PYTHON) benches/boundary/crosscheck.py --values build/signoff/daslice/spec/values.csv --jobs 3'

# one grid point of the typical Liberty against a hand-made deck on the extracted daslice_afa6
lib_check: gds
	$(TIME) sh -c 'signoff extract signoff/daslice.toml daslice_afa6 && \
		$(PYTHON) benches/characterize/check_point.py'

clean:
	rm -rf build
