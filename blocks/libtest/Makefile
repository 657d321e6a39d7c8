ROOT := $(abspath ../..)
LEF_DIR ?= $(if $(wildcard $(ROOT)/build/lef/mcml_site.lef),$(ROOT)/build/lef,$(ROOT)/lef)
GDS_DIR ?= $(ROOT)/build/gds
OUT_DIR ?= $(ROOT)/build/libtest
THREADS ?= 2
PYTHON ?= python3
TECH_LEF = $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef

CELLS := mcml_tap mcml_fill_1 mcml_fill_2 mcml_fill_4 mcml_buf_1 mcml_buf_2 mcml_sleepbias
LEFS := $(LEF_DIR)/mcml_site.lef $(CELLS:%=$(LEF_DIR)/%.lef)
GDSS := $(CELLS:%=$(GDS_DIR)/%.gds)

.PHONY: all kit clean

all: $(OUT_DIR)/libtest.gds

# KIT
kit:
	@test -n "$(FLOW_HOME)" || { echo "libtest: FLOW_HOME is not set, so the tech LEF \$$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef cannot be read" >&2; exit 1; }
	@test -f "$(TECH_LEF)" || { echo "libtest: missing $(TECH_LEF), check FLOW_HOME" >&2; exit 1; }

# ROUTING
# The console goes to flow.log rather than openroad's own -log, because a Tcl error is printed on the
# console only.
$(OUT_DIR)/libtest.def: flow.tcl checks.tcl numbers.py libtest.v $(LEFS) | kit
	mkdir -p $(OUT_DIR)
	cd $(OUT_DIR) && LEF_DIR=$(LEF_DIR) OUT_DIR=$(OUT_DIR) THREADS=$(THREADS) \
	  openroad -exit -no_init -threads $(THREADS) $(CURDIR)/flow.tcl > $(OUT_DIR)/flow.log 2>&1 \
	  || { tail -n 20 $(OUT_DIR)/flow.log; rm -f $@; exit 1; }

# MERGE
$(OUT_DIR)/libtest.gds: $(OUT_DIR)/libtest.def merge.py $(GDSS) $(LEFS) | kit
	$(PYTHON) merge.py $< $(LEF_DIR) $(GDS_DIR) $@

clean:
	rm -rf $(OUT_DIR)
