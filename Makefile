PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv layout layout-figure loop loop-behavioural flow test signoff check plots crossings clean

all: venv cosim layout

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

include rtl/cosim.mk

# LAYOUT
# Magic exits 0 even when the script stops on an error, so the GDS is removed
# first and the log is checked.
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/bbpd.gds

build/gds/bbpd.gds: layout/bbpd.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) layout/bbpd.tcl < /dev/null > build/gds/bbpd.log 2>&1
	@if grep -q 'Error' build/gds/bbpd.log || [ ! -s $@ ]; then cat build/gds/bbpd.log; exit 1; fi

layout-figure: build/gds/bbpd.gds
	$(PYTHON_EXE) layout/plot.py build/gds/bbpd.gds doc/figures/bbpd_layout.png

# MAIN JOB
# The bench writes a progress log in its run folder, which is followed here
# while signoff runs, since signoff shows nothing until the run ends.
LOOP_LOG := build/loop/spec/loop/tt/progress.log

loop: all
	@rm -f $(LOOP_LOG)
	@signoff sim signoff/pll.toml loop --corner tt --out build/loop & run=$$!; \
	tail --pid=$$run -s 2 -n +1 -F $(LOOP_LOG) 2>/dev/null & follow=$$!; \
	wait $$run; status=$$?; wait $$follow; exit $$status

# FALLBACK
# The settling run with the oscillator and divider fitted to the preset run,
# which the specification allows where a transistor run is too long.
CORNER ?= tt
loop-behavioural: all
	LOOP_CORE=behavioural signoff sim signoff/pll.toml loop --corner $(CORNER) --out build/loop-behavioural-$(CORNER)

# LOGIC FLOW
# The stock OpenROAD flow on the controller and the flow bench's figures, in
# build/flow
flow: venv
	$(PYTHON) -m model.flow_bench

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)

signoff: $(SIGNOFF_RUNS)

# The benches must see what they see when signoff is run by hand, so the
# flags of this make (-j above all, which breaks the stock flow) are dropped.
$(SIGNOFF_RUNS): signoff-%: all
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

# The tests and every configuration run side by side, since the detector's
# configuration and the tests leave most cores idle. Lines are kept whole.
check: all
	$(MAKE) -j --output-sync=line test signoff

# The three loop runs take about an hour each and run side by side.
plots: all
	signoff sim signoff/pll.toml dco --corner tt --at temp=27 --at vdd=1.8 --out build/plots/dco
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/pll.toml loop --corner $$corner --out build/plots/loop_$$corner > build/plots/loop_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) -m model.plots --dco build/plots/dco $(foreach corner,tt ss_hot ff_cold,--loop $(corner)=build/plots/loop_$(corner))
	signoff sim signoff/pll.toml model --corner tt --out build/plots/model
	$(PYTHON) -m model.noise_plot build/plots/model

# RANGE CROSSINGS
# Outside CI: each block's shortest bench once at the crossings of the
# specification's ranges, one run at a time.
CROSSINGS := slow_cold fast_hot_low ss_low_rc ff_high_rc

crossings: all
	@set -e; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml bbpd --corner $$corner --samples 0 -j 1 --out build/crossings/bbpd_$$corner; \
	  signoff sim benches/crossings.toml divider --corner $$corner -j 1 --out build/crossings/divider_$$corner; \
	done
	signoff sim benches/crossings.toml dco --corner slow_cold --at temp=-40 --at vdd=1.71 -j 1 --out build/crossings/dco_slow_cold
	signoff sim benches/crossings.toml dco --corner fast_hot_low --at temp=125 --at vdd=1.71 -j 1 --out build/crossings/dco_fast_hot_low
	signoff sim benches/crossings.toml dco --corner ss_low_rc --at temp=125 --at vdd=1.71 -j 1 --out build/crossings/dco_ss_low_rc
	signoff sim benches/crossings.toml dco --corner ss_low_rc --at temp=-40 --at vdd=1.89 -j 1 --out build/crossings/dco_ss_low_rc_cold
	signoff sim benches/crossings.toml dco --corner ff_high_rc --at temp=-40 --at vdd=1.89 -j 1 --out build/crossings/dco_ff_high_rc
	signoff sim benches/crossings.toml dco --corner ff_high_rc --at temp=125 --at vdd=1.71 -j 1 --out build/crossings/dco_ff_high_rc_hot

clean:
	rm -rf build
