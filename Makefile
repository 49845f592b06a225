# ----------------------------------------------------------------------------
# Makefile -- build, demo and test of the regulating rectifier
# ----------------------------------------------------------------------------

LONG    := benches/long.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/gc_seq.so
LAYOUTS := build/layout/gc_dly.gds

.PHONY: all cosim layout demo test mismatch mismatch-2v crossings long clean

all: cosim layout

cosim: $(COSIM)

layout: $(LAYOUTS)

# vlnggen names its library after a .v source, so the SystemVerilog file is
# linked under that name in the build folder.
$(COSIM): rtl/gc_seq.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/gc_seq.sv build/cosim/gc_seq.v
	cd build/cosim && ngspice vlnggen gc_seq.v > vlnggen.log 2>&1
	test -f $(COSIM)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	python3 $< $@

# One typical regulate run with its figures, no mismatch samples
demo: $(COSIM) $(LAYOUTS)
	signoff sim $(LONG) regulate --corner tt --at vset=3.0 --at iload=0.012 --at k=0.1 \
	    --samples 0 --out build/demo
	cat build/demo/spec/table.md

# Every configuration is signed off, and a failure of one fails the target
test: $(COSIM) $(LAYOUTS)
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The whole-circuit mismatch samples of the specification at 3.0 V, and the
# same at 2.0 V, longer than CI allows
mismatch: $(COSIM) $(LAYOUTS)
	signoff sim $(LONG) regulate --corner tt --at vset=3.0 --at iload=0.012 --at k=0.1 \
	    --samples 8 --out build/mismatch
	cat build/mismatch/spec/table.md

mismatch-2v: $(COSIM) $(LAYOUTS)
	signoff sim $(LONG) regulate --corner tt --at vset=2.0 --samples 8 --out build/mismatch-2v

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_BENCHES := zcdn zcdp dly drvn drvp bias vcmp vdiv power turnoff
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs
crossings: $(COSIM) $(LAYOUTS)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# Whole-circuit runs longer than CI allows: regulation and start-up from 0 V
# at every corner, regulation at the two ends of the coupling range, and the
# model against the transistors
long: $(COSIM) $(LAYOUTS)
	signoff sim $(LONG) regulate startup agreement --samples 0 --out build/long
	cat build/long/spec/table.md

clean:
	rm -rf build
