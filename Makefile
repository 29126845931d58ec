CONFIG := signoff/dogwatch.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: all build burst test signoff sim overload-chain crossings clean

all: build burst

include rtl/rtl.mk

build: rtl

# main job: the -45 dBm burst at the typical corner
burst: build
	signoff sim $(CONFIG) burst --corner $(CORNER)

# one bench at one corner: make sim BENCH=settle CORNER=slow_cold
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# -20 dBm for 80 us, then the wake code at -45 dBm 0.5 ms later; outside CI,
# several hours of one core: make overload-chain CORNER=fast_hot
overload-chain: build
	signoff sim bench/overload_chain.toml overload_chain --corner $(CORNER) --out build/overload-chain/$(CORNER)

test: build
	tclsh tests/run.tcl

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

# shortest benches at the corner crossings, outside CI: make crossings JOBS=4
crossings: build
	tclsh bench/crossings.tcl -jobs $(JOBS)
