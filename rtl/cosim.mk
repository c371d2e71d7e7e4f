COSIM_MAKEFILE := $(abspath $(lastword $(MAKEFILE_LIST)))
COSIM_RTL_DIR  := $(patsubst %/,%,$(dir $(COSIM_MAKEFILE)))
COSIM_BENCH_DIR := $(abspath $(COSIM_RTL_DIR)/../benches)
COSIM_DIR      := $(abspath $(COSIM_RTL_DIR)/../build/cosim)
COSIM_LIB      := $(COSIM_DIR)/pll_ctrl_cosim.so
MOVES_LIB      := $(COSIM_DIR)/divider_moves_cosim.so
MOVES_WORK     := $(COSIM_DIR)/divider_moves

# vlnggen names the library after the first .v argument, and .sv matches
# too, so the wrapper must come first.
COSIM_SOURCES  := $(COSIM_RTL_DIR)/pll_ctrl_cosim.v \
                  $(filter-out $(COSIM_RTL_DIR)/pll_ctrl_cosim.v,$(sort $(wildcard $(COSIM_RTL_DIR)/*.sv $(COSIM_RTL_DIR)/*.v)))
MOVES_SOURCES  := $(COSIM_BENCH_DIR)/divider_moves_cosim.v $(COSIM_RTL_DIR)/pll_ctrl_program.sv

# Keep the default goal of the including Makefile
COSIM_DEFAULT_GOAL := $(.DEFAULT_GOAL)

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB) $(MOVES_LIB)

# vlnggen stops on headers left in its working folder by an earlier failed
# run, so each library's own files are removed first. The loop's library is
# built in the folder itself, and the divider bench's in a folder of its own,
# from which only the library is moved up.
$(COSIM_LIB): $(COSIM_SOURCES) $(COSIM_MAKEFILE)
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_LIB) $(COSIM_DIR)/pll_ctrl_cosim_obj_dir $(COSIM_DIR)/*.h
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module pll_ctrl_cosim $(COSIM_SOURCES) \
	    > vlnggen.log 2>&1 < /dev/null || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

$(MOVES_LIB): $(MOVES_SOURCES) $(COSIM_MAKEFILE)
	rm -rf $(MOVES_LIB) $(MOVES_WORK)
	mkdir -p $(MOVES_WORK)
	cd $(MOVES_WORK) && ngspice vlnggen -- --top-module divider_moves_cosim $(MOVES_SOURCES) \
	    > vlnggen.log 2>&1 < /dev/null || { cat vlnggen.log; exit 1; }
	@test -f $(MOVES_WORK)/divider_moves_cosim.so || { cat $(MOVES_WORK)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }
	mv $(MOVES_WORK)/divider_moves_cosim.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)

.DEFAULT_GOAL := $(COSIM_DEFAULT_GOAL)
