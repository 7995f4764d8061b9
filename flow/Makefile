# Trim loop logic through OpenROAD-flow-scripts, into build/logic
ROOT := $(abspath $(CURDIR)/..)
FLOW_HOME ?= /opt/orfs/flow
WORK_HOME := $(ROOT)/build/logic
RESULTS := $(WORK_HOME)/results/ihp-sg13g2/trimloop/base
RTL ?= $(ROOT)/rtl/trimloop.sv
NUM_CORES ?= 2

FLOW_INPUTS := $(RTL) config.mk trimloop.sdc make_tracks.tcl fastroute.tcl Makefile
ORFS := $(MAKE) --no-print-directory -C $(WORK_HOME) -f $(FLOW_HOME)/Makefile \
        FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/config.mk WORK_HOME=$(WORK_HOME) \
        RTL=$(abspath $(RTL)) NUM_CORES=$(NUM_CORES)

.PHONY: all clean

all: $(RESULTS)/6_final.gds
	@for file in 1_2_yosys.v 6_final.v 6_final.odb 6_final.gds 6_final.spef; do \
	  test -s $(RESULTS)/$$file || { echo "flow left no $$file" >&2; exit 1; }; done

# ORFS does not track its configuration, so any change to an input starts from scratch.
$(RESULTS)/6_final.gds: $(FLOW_INPUTS)
	rm -rf $(WORK_HOME)
	mkdir -p $(WORK_HOME)
	$(ORFS) finish

clean:
	rm -rf $(WORK_HOME)
