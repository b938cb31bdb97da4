# ------------------------------------------------------------------------------
# Makefile    characterisation, tests and sign-off
# ------------------------------------------------------------------------------
CELLS        ?= sg13g2_inv_1 sg13g2_nand2_2
CORNERS      ?= typ_1p20V_25C
SHIPPED      := typ_1p20V_25C fast_1p32V_m40C slow_1p08V_125C
UNSHIPPED    := typ_1p20V_m40C typ_1p20V_125C fast_1p32V_25C fast_1p32V_125C \
                slow_1p08V_m40C slow_1p08V_25C
JOBS         ?= $(shell nproc)

# Cells of the CI sample at the six corners without shipped tables, the same
# list as the [library] cells that signoff/irpec-corners.toml takes in
SAMPLE_CELLS := $(CELLS)

.PHONY: all liberty shipped corners test signoff release clean

all: liberty

liberty:
	tclsh bin/irpec characterise -cells "$(CELLS)" -corners "$(CORNERS)" -jobs $(JOBS)

shipped:
	$(MAKE) liberty CORNERS="$(SHIPPED)"

corners:
	$(MAKE) liberty CELLS="$(SAMPLE_CELLS)" CORNERS="$(UNSHIPPED)"

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/irpec.toml
	signoff run signoff/irpec-corners.toml

# --release fails on any open row keyed irpec-release; signoff reads no irpec-plan row
release:
	$(MAKE) liberty CORNERS="$(SHIPPED) $(UNSHIPPED)"
	signoff run signoff/irpec-release.toml --release

clean:
	rm -rf build
