ROOT := $(abspath ../..)
LEF_DIR ?= $(if $(wildcard $(ROOT)/build/lef/mcml_site.lef),$(ROOT)/build/lef,$(ROOT)/lef)
GDS_DIR ?= $(ROOT)/build/gds
OUT_DIR ?= $(ROOT)/build/libtest
THREADS ?= 2
PYTHON ?= python3

CELLS := mcml_tap mcml_fill_1 mcml_fill_2 mcml_fill_4 mcml_buf_1 mcml_buf_2 mcml_dlat_1 mcml_dfr_1 mcml_sleepbias
LEFS := $(LEF_DIR)/mcml_site.lef $(CELLS:%=$(LEF_DIR)/%.lef)
GDSS := $(CELLS:%=$(GDS_DIR)/%.gds)

.PHONY: all clean

all: $(OUT_DIR)/libtest.gds

# ROUTING
# The console goes to flow.log rather than openroad's own -log, because a Tcl error, such as a missing
# FLOW_HOME or tech LEF, is printed on the console only.
$(OUT_DIR)/libtest.def: flow.tcl checks.tcl numbers.py libtest.v $(LEFS)
	mkdir -p $(OUT_DIR)
	cd $(OUT_DIR) && LEF_DIR=$(LEF_DIR) OUT_DIR=$(OUT_DIR) THREADS=$(THREADS) \
	  openroad -exit -no_init -threads $(THREADS) $(CURDIR)/flow.tcl > $(OUT_DIR)/flow.log 2>&1 \
	  || { tail -n 20 $(OUT_DIR)/flow.log; rm -f $@; exit 1; }

# MERGE
$(OUT_DIR)/libtest.gds: $(OUT_DIR)/libtest.def merge.py $(GDSS) $(LEFS)
	$(PYTHON) merge.py $< $(LEF_DIR) $(GDS_DIR) $@

clean:
	rm -rf $(OUT_DIR)
