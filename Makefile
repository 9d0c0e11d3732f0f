MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all layout extracted ramp check test clean

all: layout extracted ramp

# layout
layout:
	mkdir -p build/mag
	cd build/mag && $(MAGIC) ../../layout/build.tcl </dev/null

# tvc_ramp extracted for the buffered ramp bench, whose own cell is tvc_ota
extracted: layout
	signoff extract signoff/tvc.toml tvc_ramp --to build/extracted --out build/extract

# ramp bench at tt on the extracted tvc_ramp
ramp: layout
	signoff sim signoff/tvc.toml ramp --corner tt

test:
	bash tests/run.sh --no-signoff

check: layout extracted
	bash tests/run.sh

# leaf cells from the kit's device generators; the .mag files are committed
.PHONY: leaves
leaves:
	cd leaf && $(MAGIC) leaves.tcl </dev/null

clean:
	rm -rf build
