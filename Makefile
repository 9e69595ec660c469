#------------------------------------------------------------------------------
# Makefile   Build, sizing, simulation and sign-off of resonant-ladder
#------------------------------------------------------------------------------

VENV     := .venv
PYTHON   := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG   := signoff/resonant_ladder.toml
BENCHES  := sparam noise eye enable powerup model
SEEDS    ?= 1-8
JOBS     ?= 8
# rl_bias is sized for this cell; an Nx 8 cell would draw 40.8 mW
VARIANT  ?= nx4_re16p0
# Each seed's annealing and CMA-ES polish together
EVALS    ?= 20000
DRAWN    := rl_cell rl_gterm rl_dterm rl_dcblock rl_bias
CORNERS  := tt slow_cold fast_hot

.PHONY: all typical stimuli tables anneal effort layout layout-png test signoff datasheet \
        touchstone linearity offstate supply coil overdrive iref pending clean \
        $(addprefix sim-,$(BENCHES))

all: stimuli

# Python environment
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# Main job at the typical corner. Each bench runs at tt and, where a row
# asks for them, at the four supply and temperature ends and the mismatch
# samples. Results land in build/signoff/resonant_ladder.sim.BENCH/spec.
typical: $(addprefix sim-,$(BENCHES))

# Stimuli
stimuli: build/stimuli/prbs7.spice

build/stimuli/prbs7.spice: ladder/prbs.py $(VENV)/installed
	$(PYTHON) -m ladder prbs $@

# Device tables
tables: $(VENV)/installed
	$(PYTHON) -m ladder tables --out runs/tables

# Parasitic-aware sizing. Drawn blocks are scored as extracted, the way
# sign-off simulates them, so the layout of the last record comes first.
# The seeds run side by side, one process a core, and the best is kept.
anneal: layout
	signoff extract $(CONFIG) $(DRAWN)
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m ladder anneal --corner tt --extremes \
	    --seeds $(SEEDS) --jobs $(JOBS) --evaluations $(EVALS) \
	    --variant $(VARIANT) --out runs/anneal

# Sizing effort of the present annealer and the adaptive search, side by
# side on one cost frozen at the start, with a longer reference run. The
# places are characterised afresh, so the pickle of an earlier run goes first.
effort: layout
	signoff extract $(CONFIG) $(DRAWN)
	rm -f build/effort/frozen.pickle
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m ladder effort --corner tt --extremes \
	    --variant $(VARIANT) --jobs $(JOBS) --run present:20000:1-5 --run adaptive:20000:1-5 \
	    --run adaptive:100000:1 --out runs/effort

# Drawn core, one GDS a block in build/gds
layout: $(VENV)/installed
	$(PYTHON) layout/core.py

# Picture of the drawn core for the docs
layout-png: layout
	$(PYTHON) layout/png.py

# Unit tests
test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing. ngspice prints nothing while it
# runs, so each bench first says how long it takes on one core a place.
LASTS_sparam  := about 10 s
LASTS_noise   := about 10 s
LASTS_eye     := about 2 minutes
LASTS_enable  := about 1 minute
LASTS_powerup := about 2 minutes
LASTS_model   := about 20 s
$(addprefix sim-,$(BENCHES)): sim-%: stimuli layout
	@echo "sim-$*: $(LASTS_$*) at $(or $(CORNER),tt)"
	signoff sim $(CONFIG) $* --corner $(or $(CORNER),tt)

# Datasheet characteristics outside CI, on the extracted blocks: linearity at
# tt and at the place of least compression, supply rejection at tt and at
# the supply and temperature ends of the slow and fast corners
EXTRA    := runs/characteristics/characteristics.toml
linearity: stimuli layout
	./benches/record $(EXTRA) linearity runs/characteristics/linearity.txt \
	    "tt" "slow_cold --at vdd=2.375 --at temp=105"

# Tolerance runs outside CI: the choke's own resistance and every coil's
# value and Q, the swing above the bench's, and the reference range
COIL     := choke_half_slow_cold choke_half_fast_hot choke_full_slow_cold \
            choke_full_fast_hot coil_l105_q8_slow_cold coil_l105_q8_fast_hot \
            coil_l105_q12_slow_cold coil_l105_q12_fast_hot coil_l095_q8_slow_cold \
            coil_l095_q8_fast_hot coil_l095_q12_slow_cold coil_l095_q12_fast_hot
coil: stimuli layout
	./benches/record runs/coil/coil.toml sparam runs/coil/sparam.txt $(COIL)
	./benches/record runs/coil/coil.toml eye runs/coil/eye.txt \
	    "choke_half_slow_cold --at vdd=2.625 --at temp=105" \
	    "choke_half_fast_hot --at vdd=2.625 --at temp=-40" \
	    "coil_l105_q8_slow_cold --at vdd=2.375 --at temp=105" \
	    "coil_l095_q8_slow_cold --at vdd=2.375 --at temp=105"

overdrive: stimuli layout
	./benches/record runs/overdrive/overdrive.toml eye runs/overdrive/eye.txt \
	    tt_swing_300 slow_cold_swing_300 fast_hot_swing_300 \
	    tt_swing_350 slow_cold_swing_350 fast_hot_swing_350

iref: stimuli layout
	./benches/record runs/iref/iref.toml enable runs/iref/enable.txt \
	    tt_iref_low slow_cold_iref_low fast_hot_iref_low \
	    tt_iref_high slow_cold_iref_high fast_hot_iref_high
	./benches/record runs/iref/iref.toml eye runs/iref/eye.txt \
	    "tt_iref_low --at vdd=2.5 --at temp=27" "tt_iref_high --at vdd=2.5 --at temp=27" \
	    "fast_hot_iref_high --at vdd=2.625 --at temp=-40" \
	    "slow_cold_iref_high --at vdd=2.375 --at temp=105"

offstate: stimuli layout
	./benches/record $(EXTRA) sparam runs/characteristics/offstate_sparam.txt \
	    "tt_off --at vdd=2.5 --at temp=27" "fast_hot_off --at vdd=2.625 --at temp=105"
	./benches/record $(EXTRA) enable runs/characteristics/offstate_enable.txt \
	    "tt --at vdd=2.5 --at temp=27" "fast_hot --at vdd=2.625 --at temp=105"

supply: stimuli layout
	./benches/record $(EXTRA) supply runs/characteristics/supply.txt \
	    "tt" "slow_cold --at vdd=2.375,2.625 --at temp=-40,105" \
	    "fast_hot --at vdd=2.375,2.625 --at temp=-40,105"

# Sign-off
signoff: stimuli layout
	signoff run $(CONFIG)

# Datasheet plots and table from the runs that `make signoff` leaves in
# build/signoff, so run that first
datasheet: $(VENV)/installed
	$(PYTHON) -m ladder datasheet

# Model as Touchstone with noise parameters, on the blocks extracted from
# the present layout, at tt and at every supply and temperature extreme of
# each corner that sign-off judges. Each file's name and comment line give
# its corner, supply and temperature.
SUPPLIES := 2.375 2.625
TEMPS    := -40 105
touchstone: layout
	signoff extract $(CONFIG) $(DRAWN)
	$(PYTHON) -m ladder model --corner tt --touchstone 'build/touchstone/rl_amp_{place}.s2p'
	@for corner in $(CORNERS); do for vdd in $(SUPPLIES); do for temp in $(TEMPS); do \
	    $(PYTHON) -m ladder model --corner $$corner --vdd $$vdd --temp $$temp \
	        --touchstone 'build/touchstone/rl_amp_{place}.s2p' || exit 1; \
	done; done; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
