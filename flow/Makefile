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

.PHONY: all figures clean

all: figures

$(WORK)/results/ihp-sg13g2/kea_march/base/6_final.odb: $(SOURCES)
	rm -rf $(WORK)
	mkdir -p $(WORK)
	$(ORFS) finish > $(WORK)/flow.log 2>&1 || { tail -20 $(WORK)/flow.log; exit 1; }

figures: $(WORK)/results/ihp-sg13g2/kea_march/base/6_final.odb
	KEA_ROOT=$(KEA_ROOT) WORK=$(WORK) FLOW_HOME=$(FLOW_HOME) openroad -threads 2 -exit -no_init -no_splash \
	    $(KEA_ROOT)/flow/figures.tcl > $(WORK)/figures.log 2>&1 || { cat $(WORK)/figures.log; exit 1; }
	grep -E '^(route_violations|(setup|hold)_slack_(slow|fast)_ns) = ' $(WORK)/figures.log

clean:
	rm -rf $(WORK)
