# ------------------------------------------------------------------------------
# Makefile    characterisation, tests and sign-off
# ------------------------------------------------------------------------------
CELLS        ?= sg13g2_inv_1 sg13g2_nand2_2 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_8
CORNERS      ?= typ_1p20V_25C
SHIPPED      := typ_1p20V_25C fast_1p32V_m40C slow_1p08V_125C
UNSHIPPED    := typ_1p20V_m40C typ_1p20V_125C fast_1p32V_25C fast_1p32V_125C \
                slow_1p08V_m40C slow_1p08V_25C
JOBS         ?= $(shell nproc)
RUNNER       ?= xargs

# Cells of the CI sample at the six corners without shipped tables, the same
# list as the [library] cells of signoff/irpec-corners.toml
SAMPLE_CELLS := sg13g2_inv_1 sg13g2_buf_8

# The adder maps only onto libraries of every cell: inv_1 and buf_8 alone
# cannot build it, so the CI sample's six corners are left out there.
MAPPED       ?= $(SHIPPED)

# Liberty sample of inv_1 at the typical corner. signoff's [[rebuilt]] entry
# compares the committed one in doc/samples with the one just built.
SAMPLE_DIR   ?= build/sample

# Rings and the corners at which they are timed. A ring needs every cell, which
# CI characterises at the shipped corners only.
RINGS        := bare long_wire fanout
RING_CORNERS ?= $(SHIPPED)

# Sign-off run and folder of the kit histograms
CONFIG       ?= irpec
OUT          ?= build/doc

.PHONY: all liberty shipped corners sample map driver rings test signoff histograms release clean

all: liberty

liberty:
	tclsh bin/irpec characterise -cells "$(CELLS)" -corners "$(CORNERS)" -jobs $(JOBS) -runner $(RUNNER)

shipped:
	$(MAKE) liberty CORNERS="$(SHIPPED)"

corners:
	$(MAKE) liberty CELLS="$(SAMPLE_CELLS)" CORNERS="$(UNSHIPPED)"

sample:
	tclsh bin/irpec sample typ_1p20V_25C sg13g2_inv_1 $(SAMPLE_DIR)/typ_1p20V_25C_inv_1.lib

driver:
	tclsh bin/irpec driver

map:
	tclsh bin/irpec map -corners "$(MAPPED)"

# SPEF of every ring and its reading check, then per ring and corner irpec's
# stage timing, OpenSTA's beside it on both SPEF forms, and the SDF read back
rings:
	for corner in $(RING_CORNERS); do \
	    tclsh bin/irpec spef -corners $$corner || exit 1; \
	    tclsh bin/irpec spef check $$corner || exit 1; \
	    for ring in $(RINGS); do \
	        tclsh bin/irpec stages $$ring $$corner || exit 1; \
	        tclsh bin/irpec dcalc $$ring $$corner || exit 1; \
	        tclsh bin/irpec sdf $$ring $$corner || exit 1; \
	    done; \
	done

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/irpec.toml
	signoff run signoff/irpec-corners.toml

histograms:
	tclsh bin/irpec histogram -config $(CONFIG) -out $(OUT)

# --release fails on any open row keyed irpec-release; signoff reads no irpec-plan
# row. The six corners then get the CI sample and its driver models back from
# the cache, because a library may hold only the cells of the configuration
# that judges it.
release:
	$(MAKE) liberty CORNERS="$(SHIPPED) $(UNSHIPPED)"
	$(MAKE) sample
	$(MAKE) driver
	$(MAKE) map MAPPED="$(SHIPPED) $(UNSHIPPED)"
	$(MAKE) rings RING_CORNERS="$(SHIPPED) $(UNSHIPPED)"
	signoff run signoff/irpec-release.toml --release
	$(MAKE) corners
	$(MAKE) driver

clean:
	rm -rf build
