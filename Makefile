PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all rtl tables layout plots test sar flow check clean

# whole receiver at one corner, with the trim search in the loop
all: rtl
	signoff sim signoff/cloak.toml chain --corner $(CORNER) | grep -E "gain_db|power_mw"

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the script draws the kit's PCells once each into build/layout/cells and reuses them
layout:
	$(PYTHON) layout/lna_core.py

plots: layout
	$(KLAYOUT) -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core.png \
		-rd width=900 -rd height=1000 -r layout/plot.py

tables:
	$(PYTHON) tools/device_tables.py --out doc/devices

# logic bench and reset test, the same script as the sar bench of signoff/cloak.toml
sar:
	tests/sar/run.sh build/sar
	grep -qx "failures = 0" build/sar/sar.log
	grep -qx "unknown_outputs = 0" build/sar/sar.log

# stock OpenROAD flow of the search on ihp-sg13g2, the same script as the flow bench
flow:
	flow/run.sh build/flow

test: sar
	$(PYTHON) -m pytest -q tests

check: rtl layout test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
