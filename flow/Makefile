# ----------------------------------------------------------------------------
# Makefile   stock OpenROAD flow of the March C- controller
# ----------------------------------------------------------------------------
KEA_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_HOME ?= /opt/orfs/flow
WORK      := $(KEA_ROOT)/build/flow
SOURCES   := $(KEA_ROOT)/rtl/kea_march.sv $(addprefix $(KEA_ROOT)/flow/,config.mk kea_march.sdc make_tracks.tcl fastroute.tcl derate.tcl)

# Yosys's abc can hang without a terminal when TMPDIR is a long path.
export TMPDIR := /tmp

ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(KEA_ROOT)/flow/config.mk \
       KEA_ROOT=$(KEA_ROOT) WORK_HOME=$(WORK) NUM_CORES=2

FINAL    := $(WORK)/results/ihp-sg13g2/kea_march/base
DRC      := $(WORK)/drc
DRC_DECK := $(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc

# the platform's KLayout deck on one thread, with and without its density rules
KLAYOUT_DRC = klayout -b -rd in_gds=$(FINAL)/6_final.gds -rd threads=1 -r $(DRC_DECK)

.PHONY: all figures clean

all: figures

$(FINAL)/6_final.odb: $(SOURCES)
	rm -rf $(WORK)
	mkdir -p $(WORK)
	$(ORFS) finish > $(WORK)/flow.log 2>&1 || { tail -20 $(WORK)/flow.log; exit 1; }

# The density rules are global and 800 um windows of a chip, so they are
# counted apart from the rest of the deck.
$(DRC)/kea_march.lyrdb: $(FINAL)/6_final.odb
	mkdir -p $(DRC)
	$(KLAYOUT_DRC) -rd densityRules=false -rd report_file=$@ > $(DRC)/kea_march.log 2>&1 \
	    || { tail -20 $(DRC)/kea_march.log; exit 1; }

$(DRC)/kea_march_density.lyrdb: $(FINAL)/6_final.odb
	mkdir -p $(DRC)
	$(KLAYOUT_DRC) -rd densityRules=true -rd report_file=$@ > $(DRC)/kea_march_density.log 2>&1 \
	    || { tail -20 $(DRC)/kea_march_density.log; exit 1; }

figures: $(FINAL)/6_final.odb $(DRC)/kea_march.lyrdb $(DRC)/kea_march_density.lyrdb
	KEA_ROOT=$(KEA_ROOT) WORK=$(WORK) FLOW_HOME=$(FLOW_HOME) openroad -threads 2 -exit -no_init -no_splash \
	    $(KEA_ROOT)/flow/figures.tcl > $(WORK)/figures.log 2>&1 || { cat $(WORK)/figures.log; exit 1; }
	grep -E '^[a-z_]+_(violations|ns) = ' $(WORK)/figures.log

clean:
	rm -rf $(WORK)
