MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all layout ramp check test clean

all: layout ramp

# layout
layout:
	mkdir -p build/mag
	cd build/mag && $(MAGIC) ../../layout/build.tcl </dev/null

# ramp bench at tt on the extracted tvc_ramp
ramp: layout
	signoff sim signoff/tvc.toml ramp --corner tt

test:
	bash tests/run.sh --no-signoff

check: layout
	bash tests/run.sh

# leaf cells from the kit's device generators; the .mag files are committed
.PHONY: leaves
leaves:
	cd leaf && $(MAGIC) leaves.tcl </dev/null

clean:
	rm -rf build
