# ----------------------------------------------------------------------------
# Makefile   stock OpenROAD flow of the March C- controller
# ----------------------------------------------------------------------------
KEA_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_HOME ?= /opt/orfs/flow
WORK      := $(KEA_ROOT)/build/flow

ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(KEA_ROOT)/flow/config.mk \
       KEA_ROOT=$(KEA_ROOT) WORK_HOME=$(WORK) NUM_CORES=2

.PHONY: all figures clean

all: figures

$(WORK)/results/ihp-sg13g2/kea_march/base/6_final.odb: $(KEA_ROOT)/rtl/kea_march.sv $(wildcard $(KEA_ROOT)/flow/*.mk $(KEA_ROOT)/flow/*.tcl $(KEA_ROOT)/flow/*.sdc)
	rm -rf $(WORK)
	$(ORFS) finish

figures: $(WORK)/results/ihp-sg13g2/kea_march/base/6_final.odb
	KEA_ROOT=$(KEA_ROOT) WORK=$(WORK) openroad -threads 2 -exit -no_init $(KEA_ROOT)/flow/figures.tcl

clean:
	rm -rf $(WORK)
