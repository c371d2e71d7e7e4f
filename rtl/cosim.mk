COSIM_MAKEFILE := $(abspath $(lastword $(MAKEFILE_LIST)))
COSIM_RTL_DIR  := $(patsubst %/,%,$(dir $(COSIM_MAKEFILE)))
COSIM_DIR      := $(abspath $(COSIM_RTL_DIR)/../build/cosim)
COSIM_LIB      := $(COSIM_DIR)/pll_ctrl_cosim.so

# vlnggen names the library after the first .v argument, and .sv matches
# too, so the wrapper must come first.
COSIM_SOURCES  := $(COSIM_RTL_DIR)/pll_ctrl_cosim.v \
                  $(filter-out $(COSIM_RTL_DIR)/pll_ctrl_cosim.v,$(sort $(wildcard $(COSIM_RTL_DIR)/*.sv $(COSIM_RTL_DIR)/*.v)))

# Keep the default goal of the including Makefile
COSIM_DEFAULT_GOAL := $(.DEFAULT_GOAL)

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# The folder is emptied first because vlnggen stops on headers left in it by
# an earlier failed run.
$(COSIM_LIB): $(COSIM_SOURCES) $(COSIM_MAKEFILE)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module pll_ctrl_cosim $(COSIM_SOURCES) \
	    > vlnggen.log 2>&1 < /dev/null || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)

.DEFAULT_GOAL := $(COSIM_DEFAULT_GOAL)
