# OpenROAD-flow-scripts design configuration of one synthesised reference adder on sky130hd.
# REFERENCE names it (ref_rca8_exact, ref_rca8_afa4_nab4, ...; python -m daslice.reference names), and
# WORK_HOME is its own run folder, which holds the Verilog that python -m daslice.reference sources wrote:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/reference/config.mk REFERENCE=ref_rca8_exact \
#        WORK_HOME=$PWD/build/reference/ref_rca8_exact
# The top Makefile's reference target runs all six.
export DESIGN_NAME = $(REFERENCE)
export DESIGN_NICKNAME = $(REFERENCE)
export PLATFORM = sky130hd

export VERILOG_FILES = $(WORK_HOME)/src/$(REFERENCE).v
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc

# Fixed floorplan and placement figures, and the router's seed, so that a run repeats
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
export OR_SEED = 1
export PDN_TCL = $(dir $(DESIGN_CONFIG))pdn.tcl

export EQUIVALENCE_CHECK = 0

# No buffers on the ports: the reference stands for an adder inside a datapath, as our column does, and the
# SDC's buf_4 drivers and 5 fF loads stand for its neighbours
export DONT_BUFFER_PORTS = 1

# Full adders go to ABC with the rest of the logic, not to the platform's map onto the kit's fa cells.
# With that map the exact reference became a ripple chain of fa_1 and fa_2 cells that OpenSTA put at
# 2.80 ns at tt against the 1.5 ns of constraint.sdc; without it the flow meets 1.5 ns (doc/reference.rst).
export ADDER_MAP_FILE :=
