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

.PHONY: all deps netlist rtl layout test signoff weakest crossings clean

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
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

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

# -----------------------------------------------------------------------------
# Runs outside CI
# -----------------------------------------------------------------------------
# Each corner is a target of its own, so make -j3 runs them side by side, and
# each signoff sim keeps to one ngspice run. signoff sim also exits 1 on a
# missed row, so figures.py decides instead: it fails on a crash or a missing
# figure and prints the rows without failing on them.
FRAME_FIGURES := frame.ready_us frame.faults frame.vdd12_peak_v frame.vrect_settled_v \
                 frame.dip_min_mv frame.drive_change_pct

weakest: $(addprefix weakest-,tt slow fast)

weakest-%: netlist rtl
	@mkdir -p build/weakest
	signoff sim signoff/nartic.toml frame -j 1 --corner $* --at vind=0.2 \
	    --out build/weakest/$* > build/weakest/$*.log 2>&1 || true
	$(PYTHON) measure/figures.py build/weakest/$*.log $(FRAME_FIGURES)

# The crossing corners are in benches/crossings.toml, which includes the
# sign-off configuration. The corner sets vrect, but rect_eff and ldo_loop
# have rows at their own rails, so ff_hot_1v5 moves those two to 1.5 V. The
# mismatch benches run 3 samples in place of 20.
CROSSINGS          := ss_hot ff_cold ff_hot_1v5
CROSSING_BENCHES   := bias_start ldo_reg por_trip knee offset
RAIL_BENCHES       := rect_eff ldo_loop
CROSSING_FIGURES   := bias_start.start_us bias_start.startup_na ldo_reg.vout_min_v ldo_reg.vout_max_v \
                      ldo_reg.vout_peak_v ldo_reg.start_us ldo_reg.ldo_iq_ua por_trip.fall_v knee.clamp_v \
                      offset.offset_cal_mv offset.offset_raw_mv offset.dout_edges_hold
RAIL_FIGURES       := rect_eff.efficiency_pct rect_eff.stress_v ldo_loop.phase_margin_deg
MODULATION_FIGURES := modulation.clk_missing modulation.clk_extra modulation.depth_pct
RAIL_ff_hot_1v5    := --at vrect=1.5

crossings: $(addprefix crossings-,$(CROSSINGS))

crossings-%: netlist rtl
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j 1 --corner $* --samples 3 \
	    --out build/crossings/$* > build/crossings/$*.log 2>&1 || true
	signoff sim benches/crossings.toml $(RAIL_BENCHES) -j 1 --corner $* $(RAIL_$*) \
	    --out build/crossings/$*_rail > build/crossings/$*_rail.log 2>&1 || true
	signoff sim benches/crossings.toml modulation -j 1 --corner $* --at vind=0.2 \
	    --out build/crossings/$*_modulation > build/crossings/$*_modulation.log 2>&1 || true
	$(PYTHON) measure/figures.py build/crossings/$*.log $(CROSSING_FIGURES)
	$(PYTHON) measure/figures.py build/crossings/$*_rail.log $(RAIL_FIGURES)
	$(PYTHON) measure/figures.py build/crossings/$*_modulation.log $(MODULATION_FIGURES)

clean:
	rm -rf build
