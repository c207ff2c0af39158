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

# The check of one corner on the whole model file and library that make lib
# wrote; further arguments follow.
check_at = $(WALEF) check --corner $(1) --paths tests/cases/paths.txt \
           --model build/lib/$(1)/model.json --lib build/lib/$(1)/walef_sg13g2_$(1).lib

.PHONY: all build devices io domains fit lib identity delay check check-corners misses crosscheck unit signoff test \
        libraries library-checks benchmark fit-time clean

all: build devices lib delay check

build:
	$(STAMP)
	cargo build --release

devices: build
	$(STAMP)
	$(WALEF) devices --devices lv,hv --corner $(SECTIONS)

# The level shifters at every corner: their fit on the lv and hv devices and
# their library of two supplies, held to the committed domain and model files.
io: build
	$(STAMP)
	for corner in $(CORNERS); do $(WALEF) io --corner $$corner || exit 1; done

# The part of each corner's domain step that does not grow with the cell
# list, held to the committed file with the sample's probes.
domains: build
	$(STAMP)
	for corner in $(CORNERS); do $(WALEF) domain --corner $$corner --cells $(SAMPLE) --check || exit 1; done

# The sample at every corner, each from an empty corner folder so that no fit
# file of an earlier cell list is taken for a fresh one.
fit: build
	$(STAMP)
	for corner in $(CORNERS); do \
	    rm -rf build/$$corner && \
	    $(WALEF) fit --cells $(SAMPLE) --corner $$corner --budget $(SAMPLE_BUDGET) || exit 1; \
	done

# Every corner's whole model file and library: the committed model file with
# the cells of a finished fit in build/<corner>/ in place of their entries.
lib: build
	$(STAMP)
	for corner in $(CORNERS); do \
	    $(WALEF) liberty --corner $$corner && $(WALEF) merge --corner $$corner || exit 1; \
	done

# Every entry of each corner's fresh fit, byte for byte that of the committed model file.
identity: build
	$(STAMP)
	for corner in $(CORNERS); do $(WALEF) identity --corner $$corner || exit 1; done

# The specification's example path, 40 ps into the first stage and 8 fF on the
# last, from the committed model file.
delay: build
	$(STAMP)
	$(WALEF) delay --corner $(CORNER) --path '$(EXAMPLE)' --slew 40ps --load 8fF

# The paths of tests/cases/paths.txt by the calculator, ngspice and sta, at tt
# with the driver-edge study.
check: build
	$(STAMP)
	$(call check_at,$(CORNER))

# The check at the other corners. The study, which is not gated, is left out
# here so that 2-core CI stays within its hour; make libraries runs it at
# every corner.
check-corners: build
	$(STAMP)
	for corner in $(SAMPLED); do $(call check_at,$$corner) --no-study || exit 1; done

misses: build
	$(STAMP)
	for corner in $(CORNERS); do $(WALEF) misses --corner $$corner || exit 1; done

# The fresh fit's figures against separate ngspice runs, and the example path
# from the whole model file that make lib wrote.
crosscheck: build
	$(STAMP)
	$(WALEF) crosscheck --corner $(CORNER) --model build/lib/$(CORNER)/model.json

unit:
	$(STAMP)
	cargo test --release

signoff:
	$(STAMP)
	signoff run signoff/walef.toml
	signoff run signoff/walef_io.toml

test: unit devices io domains fit lib identity delay check check-corners misses crosscheck signoff

# The domain, whole fit, model file, library, miss list, effort table and
# check summary of every corner, and the level shifters' domain, model file,
# library and report, all to be committed. CI does not run this.
# The fresh model file is copied into lib/model/ first, so that walef
# liberty and walef check read the committed one as everywhere else.
libraries: build
	$(STAMP)
	mkdir -p lib/model lib/misses lib/effort
	for corner in $(CORNERS); do \
	    $(WALEF) domain --corner $$corner --cells $(CELLS) && \
	    rm -rf build/libraries/$$corner && \
	    $(WALEF) --build build/libraries fit --cells $(CELLS) --corner $$corner --budget $(BUDGET) && \
	    cp build/libraries/$$corner/model.json lib/model/$$corner.json && \
	    $(WALEF) --build build/libraries liberty --corner $$corner && \
	    $(WALEF) --build build/libraries merge --corner $$corner && \
	    cp build/libraries/lib/$$corner/walef_sg13g2_$$corner.lib lib/ && \
	    cp build/libraries/$$corner/misses.txt lib/misses/$$corner.txt && \
	    cp build/libraries/$$corner/effort.md lib/effort/$$corner.md || exit 1; \
	done
	for corner in $(CORNERS); do \
	    $(WALEF) --build build/libraries io --corner $$corner --fresh && \
	    cp build/libraries/io/$$corner/domain.toml domains/io_$$corner.toml && \
	    cp build/libraries/io/$$corner/model.json lib/model/io_$$corner.json && \
	    cp build/libraries/io/$$corner/walef_sg13g2_io_$$corner.lib lib/ && \
	    cp build/libraries/io/$$corner/io.md lib/io/$$corner.md || exit 1; \
	done
	$(MAKE) library-checks

# The whole check of every corner, the study included, on the committed
# model file and library, its summary committed as lib/check/<corner>.txt.
# make libraries ends with it, and a change of the check alone needs no
# more. A check that fails still leaves its summary, so that the miss is seen.
library-checks: build
	$(STAMP)
	mkdir -p lib/check
	for corner in $(CORNERS); do \
	    $(WALEF) --build build/libraries check --corner $$corner --paths tests/cases/paths.txt; \
	    checked=$$?; \
	    cp build/libraries/$$corner/check/summary.txt lib/check/$$corner.txt && [ $$checked -eq 0 ] || exit 1; \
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
