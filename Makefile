MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := python3

.PHONY: all layout ramp check test signoff clean

all: layout ramp

# layout
layout:
	mkdir -p build/mag
	cd build/mag && $(MAGIC) ../../layout/build.tcl </dev/null

clean:
	rm -rf build
