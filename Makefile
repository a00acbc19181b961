# ----------------------------------------------------------------------------
# Makefile   Orcette tables, sizing, layout, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
LIB      := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
TABLES   := build/tables
CORNERS  := tt_27C_1v80:tt:27 ss_n40C_1v62:ss:-40 ss_85C_1v62:ss:85 ff_n40C_1v98:ff:-40
PARALLEL ?= 2

.PHONY: all deps tables sizing layout test signoff crossings touchstone p1db overload selftrim clean

all: signoff

deps:
	python3 -m pip install --quiet -r requirements.txt

# gm/ID tables, one ngspice run a corner with the kit's start-up file
tables: $(TABLES)/done
$(TABLES)/done: sizing/gmid.sp
	@for spec in $(CORNERS); do \
	  name=$${spec%%:*}; rest=$${spec#*:}; process=$${rest%%:*}; temp=$${rest#*:}; \
	  mkdir -p $(TABLES)/$$name; \
	  cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit $(TABLES)/$$name/.spiceinit; \
	  printf '* corner %s\n.lib %s %s\n.temp %s\n' $$name $(LIB) $$process $$temp > $(TABLES)/$$name/corner.spice; \
	  ( cd $(TABLES)/$$name && ngspice -b $(CURDIR)/sizing/gmid.sp > gmid.log 2>&1 ) & \
	done; wait
	@for spec in $(CORNERS); do name=$${spec%%:*}; \
	  test -s $(TABLES)/$$name/pfet_01v8_sat_nf5_l2.txt || { echo "gm/ID tables of $$name missing"; exit 1; }; \
	  ! grep -qi error $(TABLES)/$$name/gmid.log || { echo "ngspice failed on $$name"; exit 1; }; \
	done
	@touch $@

sizing: tables deps
	python3 sizing/size.py $(TABLES)

# The drawn core, for DRC, LVS and extraction
layout: build/layout/orcette_core.gds
build/layout/orcette_core.gds: layout/*.py
	python3 layout/orcette_core.py

test: deps tables
	python3 -m pytest -q
	python3 sizing/size.py $(TABLES) > $(TABLES)/sizing.txt

signoff: deps tables layout
	signoff run signoff/orcette_core.toml
	signoff run signoff/orcette.toml

# Corner crossings outside CI, recorded in doc/crossings.rst, PARALLEL corners
# at once on two cores each
crossings: deps layout
	python3 -m orcette.crossings --parallel $(PARALLEL)

# Four-port S-parameters of each corner, outside CI, in build/touchstone
touchstone: deps layout
	python3 -m orcette.touchstone

# Whole-circuit input compression point outside CI, in build/p1db
p1db: deps layout
	python3 -m orcette.p1db

# Strong-tone survival outside CI, in build/overload
overload: deps layout
	python3 -m orcette.overload

# Whole self-trim loop, search logic in Icarus inside ngspice, at the other
# corners and the typical corner's ends outside CI, PARALLEL points at once,
# in build/selftrim
selftrim: deps layout
	python3 -m orcette.selftrim_corners --parallel $(PARALLEL)

clean:
	rm -rf build spec
