CONFIG := signoff/dogwatch.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: all build burst test signoff sim overload-chain crossings clean layout pictures plots antenna

all: build burst

include rtl/rtl.mk

build: rtl layout

# drawn core, one Magic script a block
LAYOUT_CELLS := dw_detector dw_feedback dw_ota
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/rhigh_layers.py
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -3 magic.log; exit 1; }
	$(PYTHON_EXE) layout/rhigh_layers.py build/layout/$*/$*.gds $@

# pictures of the drawn blocks, committed beside their scripts
pictures: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds layout/$$cell.png || exit 1; done

# the kit's antenna deck on each drawn block, reports in build/antenna/
antenna: layout
	for cell in $(LAYOUT_CELLS); do tclsh layout/antenna.tcl build/layout/$$cell.gds $$cell build/antenna/$$cell || exit 1; done

# datasheet plots from a finished sign-off run in RUN, named on each plot:
# make plots RUN=/path/to/checkout NAME="CI run of commit abc1234"
RUN ?= .
plots:
	tclsh doc/plots/plots.tcl $(RUN) "$(NAME)"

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
