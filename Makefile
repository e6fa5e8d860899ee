# =============================================================================
# Makefile                  NARTIC build, simulation and sign-off
# =============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
RTL      := rtl/nartic_cal_cosim.sv rtl/nartic_cal.sv
VLNGGEN  := /usr/local/share/ngspice/scripts/vlnggen
PYTHON   ?= python3

.PHONY: all deps netlist rtl layout test signoff clean

all: netlist rtl layout

# -----------------------------------------------------------------------------
# xschem leaf cells
# -----------------------------------------------------------------------------
netlist: $(NETLISTS)

# xschem fails now and then when several start together without a home of
# its own, so each run gets its own folder and an in-memory undo buffer.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem/$*
	HOME=$(CURDIR)/build/xschem/$* xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/cells -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Calibration logic for d_cosim
# -----------------------------------------------------------------------------
rtl: build/rtl/nartic_cal_cosim.so

# vlnggen names its library after a source ending in .v only. With .sv
# sources it writes .so and _obj_dir, so it runs in a folder of its own and
# the library is renamed afterwards.
build/rtl/nartic_cal_cosim.so: $(RTL)
	@rm -rf build/rtl/nartic_cal_cosim && mkdir -p build/rtl/nartic_cal_cosim
	cd build/rtl/nartic_cal_cosim && ngspice $(VLNGGEN) $(addprefix $(CURDIR)/,$(RTL)) \
	    > ../nartic_cal_cosim.log 2>&1
	@test -f build/rtl/nartic_cal_cosim/.so || { echo "vlnggen built no library (see build/rtl/nartic_cal_cosim.log)"; exit 1; }
	mv build/rtl/nartic_cal_cosim/.so $@

# -----------------------------------------------------------------------------
# Drawn rectifier core
# -----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/nartic_rect.gds

build/layout/nartic_rect.gds: layout/nartic_rect.tcl build/cells/nartic_rect.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/nartic_rect.log 2>&1 < /dev/null
	@test -f $@ || { echo "magic wrote no $@ (see build/layout/nartic_rect.log)"; exit 1; }

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: all deps
	signoff run signoff/nartic.toml

clean:
	rm -rf build
