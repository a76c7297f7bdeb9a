# SAFIQ build and checks
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CONFIGS := signoff/safiq.toml signoff/safiq_rings.toml

.PHONY: all models meas model test check lock clean

all: models meas model

meas:
	$(MAKE) -C meas

model:
	$(MAKE) -C model

# Measurement, logic and model unit tests
test: all
	$(MAKE) -C meas test
	$(MAKE) -C rtl test
	$(MAKE) -C model test

# Unit tests, then the whole sign-off of every configuration; only a last line of SIGNOFF PASS is signed off
check: test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The loop's two runs at tt, with their figures and the lock-transient plot
lock: all
	@mkdir -p build
	signoff sim signoff/safiq.toml loop --corner tt | tee build/lock_tt.txt
	gnuplot -e "folder='build/signoff/safiq.sim.loop/spec/loop/tt'" benches/lock_plot.gp

clean:
	rm -rf build
	$(MAKE) -C meas clean
	-$(MAKE) -C model clean

include tables/tables.mk

# Corner model headers for hand-run benches (the sign-off header is made by signoff itself)
models: build/models/tt.lib build/models/ss.lib build/models/ff.lib

MODEL_SECTION = awk -v c=$(1) -v d=$(dir $(KIT_LIB)) '$$0==".lib "c{f=1;next} $$0==".endl "c{f=0} \
	f&&/^\.include/{print ".include " d $$2; next} f&&/^\.param/{print}' $(KIT_LIB)

build/models/tt.lib: $(KIT_LIB)
	@mkdir -p $(@D)
	$(call MODEL_SECTION,tt) > $@

build/models/ss.lib: $(KIT_LIB)
	@mkdir -p $(@D)
	$(call MODEL_SECTION,ss) | sed 's/res_nom/res_high/; s/cap_nom/cap_high/; s/res_typical__cap_typical/res_high__cap_high/' > $@

build/models/ff.lib: $(KIT_LIB)
	@mkdir -p $(@D)
	$(call MODEL_SECTION,ff) | sed 's/res_nom/res_low/; s/cap_nom/cap_low/; s/res_typical__cap_typical/res_low__cap_low/' > $@
