# ============================================================================
# Makefile    build, fit, Liberty and sign-off of walef
# ============================================================================

CORNER ?= tt
CELLS  ?= tests/cases/cells.txt
WALEF  := build/cargo/release/walef

.PHONY: all build fit lib misses unit signoff test benchmark clean

all: build fit lib

build:
	cargo build --release

# A full fit starts from an empty corner folder, so that no fit file of an
# earlier cell list is merged into the library.
fit: build
	rm -rf build/$(CORNER)
	$(WALEF) fit --cells $(CELLS) --corner $(CORNER)

lib: build
	$(WALEF) liberty --corner $(CORNER)
	$(WALEF) merge --corner $(CORNER)

misses: build
	$(WALEF) misses --corner $(CORNER)

unit:
	cargo test --release

signoff:
	signoff run signoff/walef.toml

test: unit fit lib misses signoff

benchmark: build
	$(WALEF) benchmark --cell sg13g2_inv_1

clean:
	rm -rf build
