# ============================================================================
# Makefile    build, fit, Liberty and sign-off of walef
# ============================================================================

CORNER   ?= tt
CELLS    ?= tests/cases/cells.txt
EXAMPLE  ?= inv_1:A>Y nand3_1:B>Y mux2_1:A1>X
SECTIONS ?= mos_tt,mos_ff,mos_ss
JOBS     ?= 8
WALEF    := build/cargo/release/walef

STAMP    = @echo "== $$(date -u +%T) $@"

.PHONY: all build devices fit lib delay check misses crosscheck unit signoff test benchmark fit-time clean

all: build devices fit lib delay check

build:
	$(STAMP)
	cargo build --release

devices: build
	$(STAMP)
	$(WALEF) devices --corner $(SECTIONS)

# A full fit starts from an empty corner folder, so that no fit file of an
# earlier cell list is merged into the library.
fit: build
	$(STAMP)
	rm -rf build/$(CORNER)
	$(WALEF) fit --cells $(CELLS) --corner $(CORNER)

lib: build
	$(STAMP)
	$(WALEF) liberty --corner $(CORNER)
	$(WALEF) merge --corner $(CORNER)

# The specification's example path, 40 ps into the first stage and 8 fF on the last.
delay: build
	$(STAMP)
	$(WALEF) delay --corner $(CORNER) --path '$(EXAMPLE)' --slew 40ps --load 8fF

# The paths of tests/cases/paths.txt by the calculator, ngspice and sta.
check: build
	$(STAMP)
	$(WALEF) check --corner $(CORNER) --paths tests/cases/paths.txt

misses: build
	$(STAMP)
	$(WALEF) misses --corner $(CORNER)

crosscheck: build
	$(STAMP)
	$(WALEF) crosscheck --corner $(CORNER)

unit:
	$(STAMP)
	cargo test --release

signoff:
	$(STAMP)
	signoff run signoff/walef.toml

test: unit devices fit lib delay check misses crosscheck signoff

benchmark: build
	$(WALEF) benchmark --cell sg13g2_inv_1

# Wall and CPU time of a whole fit of the cell list on JOBS workers, in a
# folder of its own so that the corner's files are left alone.
fit-time: build
	$(STAMP)
	rm -rf build/fit-time
	bash -c 'time $(WALEF) --build build/fit-time fit --cells $(CELLS) --corner $(CORNER) --jobs $(JOBS)'

clean:
	rm -rf build
