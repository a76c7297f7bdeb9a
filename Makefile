# SAFIQ build and checks
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra

.PHONY: all models tables meas test lock check clean

all: models meas

# Corner model headers for hand-run benches (the sign-off header is made by signoff itself)
models: build/models/tt.lib build/models/ss.lib build/models/ff.lib

build/models/%.lib: $(KIT_LIB)
	@mkdir -p $(@D)
	awk -v c=$* -v d=$(dir $(KIT_LIB)) '$$0==".lib "c{f=1;next} $$0==".endl "c{f=0} \
	  f&&/^\.include/{print ".include " d $$2; next} f&&/^\.param/{print}' $< > $@

build/models/ss.lib: $(KIT_LIB)
	@mkdir -p $(@D)
	awk -v d=$(dir $(KIT_LIB)) '$$0==".lib ss"{f=1;next} $$0==".endl ss"{f=0} \
	  f&&/^\.include/{print ".include " d $$2; next} f&&/^\.param/{print}' $< \
	  | sed 's/res_nom/res_high/; s/cap_nom/cap_high/; s/res_typical__cap_typical/res_high__cap_high/' > $@

build/models/ff.lib: $(KIT_LIB)
	@mkdir -p $(@D)
	awk -v d=$(dir $(KIT_LIB)) '$$0==".lib ff"{f=1;next} $$0==".endl ff"{f=0} \
	  f&&/^\.include/{print ".include " d $$2; next} f&&/^\.param/{print}' $< \
	  | sed 's/res_nom/res_low/; s/cap_nom/cap_low/; s/res_typical__cap_typical/res_low__cap_low/' > $@
