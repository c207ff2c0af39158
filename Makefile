# ============================================================================
# Makefile    build, fit, Liberty and sign-off of walef
# ============================================================================

CORNER   ?= tt
CELLS    ?= tests/cases/cells.txt
SAMPLE   ?= tests/cases/sample.txt
CORNERS  := tt ss ff
SAMPLED  := ss ff
BUDGET   ?= 17400
SAMPLE_BUDGET ?= 3000
EXAMPLE  ?= inv_1:A>Y nand3_1:B>Y mux2_1:A1>X
SECTIONS ?= mos_tt,mos_ff,mos_ss
JOBS     ?= 8
WALEF    := build/cargo/release/walef

STAMP    = @echo "== $$(date -u +%T) $@"

# Fit, Liberty and merge of one cell list at one corner, from an empty corner
# folder: build folder, cells, corner, run budget.
fit_lib  = rm -rf $(1)/$(3) && \
           $(WALEF) --build $(1) fit --cells $(2) --corner $(3) --budget $(4) && \
           $(WALEF) --build $(1) liberty --corner $(3) && \
           $(WALEF) --build $(1) merge --corner $(3)

.PHONY: all build devices domains fit lib delay check check-corners misses crosscheck samples unit signoff test \
        libraries benchmark fit-time clean

all: build devices fit lib delay check

build:
	$(STAMP)
	cargo build --release

devices: build
	$(STAMP)
	$(WALEF) devices --corner $(SECTIONS)

# The part of each corner's domain step that does not grow with the cell
# list, held to the committed file with the sample's probes.
domains: build
	$(STAMP)
	for corner in $(CORNERS); do $(WALEF) domain --corner $$corner --cells $(SAMPLE) --check || exit 1; done

# A full fit starts from an empty corner folder, so that no fit file of an
# earlier cell list is merged into the library.
fit: build
	$(STAMP)
	rm -rf build/$(CORNER)
	$(WALEF) fit --cells $(CELLS) --corner $(CORNER) --budget $(BUDGET)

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

# The sample at the corners that CI does not fit whole, held to lib/sample/
# by signoff's [[rebuilt]] view.
samples: build
	$(STAMP)
	for corner in $(SAMPLED); do \
	    $(call fit_lib,build,$(SAMPLE),$$corner,$(SAMPLE_BUDGET)) && \
	    $(WALEF) misses --corner $$corner || exit 1; \
	done

# The check at the sampled corners, after make samples: the calculator on the
# sample's fit files, sta and the mapping on the committed whole library. The
# driver-edge study, which is not gated, runs here at tt only; make libraries
# runs it at every corner, so that 2-core CI stays within its hour.
check-corners: build
	$(STAMP)
	for corner in $(SAMPLED); do \
	    $(WALEF) check --corner $$corner --paths tests/cases/paths.txt --lib lib/walef_sg13g2_$$corner.lib --no-study || exit 1; \
	done

crosscheck: build
	$(STAMP)
	$(WALEF) crosscheck --corner $(CORNER)

unit:
	$(STAMP)
	cargo test --release

signoff:
	$(STAMP)
	signoff run signoff/walef.toml

test: unit devices domains fit lib delay check misses crosscheck samples check-corners signoff

# The whole library of every corner with its domain, miss list, effort table
# and check summary, then the samples, all to be committed. CI does not run this.
# A check that fails still leaves its summary in lib/check, so that the miss is seen.
libraries: build
	$(STAMP)
	mkdir -p lib/misses lib/effort lib/sample lib/check
	for corner in $(CORNERS); do \
	    $(WALEF) domain --corner $$corner --cells $(CELLS) && \
	    $(call fit_lib,build/libraries,$(CELLS),$$corner,$(BUDGET)) && \
	    cp build/libraries/lib/$$corner/walef_sg13g2_$$corner.lib lib/ && \
	    cp build/libraries/$$corner/misses.txt lib/misses/$$corner.txt && \
	    cp build/libraries/$$corner/effort.md lib/effort/$$corner.md || exit 1; \
	    $(WALEF) --build build/libraries check --corner $$corner --paths tests/cases/paths.txt; \
	    checked=$$?; \
	    cp build/libraries/$$corner/check/summary.txt lib/check/$$corner.txt && [ $$checked -eq 0 ] || exit 1; \
	done
	for corner in $(SAMPLED); do \
	    $(call fit_lib,build/libraries/sample,$(SAMPLE),$$corner,$(SAMPLE_BUDGET)) && \
	    cp build/libraries/sample/lib/$$corner/walef_sg13g2_$$corner.lib lib/sample/ || exit 1; \
	done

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
