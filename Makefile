# ------------------------------------------------------------------------------
# Makefile    characterisation, tests and sign-off
# ------------------------------------------------------------------------------
CELLS   ?= sg13g2_inv_1 sg13g2_nand2_2
CORNERS ?= typ_1p20V_25C
SHIPPED := typ_1p20V_25C fast_1p32V_m40C slow_1p08V_125C
JOBS    ?= $(shell nproc)

.PHONY: all liberty shipped test signoff clean

all: liberty

liberty:
	tclsh bin/irpec characterise -cells "$(CELLS)" -corners "$(CORNERS)" -jobs $(JOBS)

shipped:
	$(MAKE) liberty CORNERS="$(SHIPPED)"

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/irpec.toml

clean:
	rm -rf build
