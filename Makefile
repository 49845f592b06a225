# ----------------------------------------------------------------------------
# Makefile -- build, demo and test of the regulating rectifier
# ----------------------------------------------------------------------------

CONFIG := signoff/grabcurrent.toml
COSIM  := build/cosim/gc_seq.so

.PHONY: all cosim demo test clean

all: cosim

cosim: $(COSIM)

# vlnggen names its library after a .v source, so the SystemVerilog file is
# linked under that name in the build folder.
$(COSIM): rtl/gc_seq.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/gc_seq.sv build/cosim/gc_seq.v
	cd build/cosim && ngspice vlnggen gc_seq.v > vlnggen.log 2>&1
	test -f $(COSIM)

demo: $(COSIM)
	signoff sim $(CONFIG) regulate --corner tt --at vset=3.0

test: $(COSIM)
	python3 -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
