PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all rtl tables test sar check clean

# whole receiver at one corner, with the trim search in the loop
all: rtl
	signoff sim signoff/cloak.toml chain --corner $(CORNER) | grep -E "gain_db|power_mw"

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) tools/device_tables.py --out doc/devices

sar: build/rtl/tb_trim_sar.vvp
	vvp -n $<

build/rtl/tb_trim_sar.vvp: rtl/trim_sar.sv tests/sar/tb_trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: sar
	$(PYTHON) -m pytest -q tests

check: rtl test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
