# gerbera-clock. `make signoff` is the main job (the sign-off run); `make test` passes the tests.
# Both set up what they need first (`make setup`). One bench at one corner: make sim BENCH=loop CORNER=tt
PYTHON ?= python3
CONFIG := signoff/gerbera.toml
BENCH ?= loop
CORNER ?= tt
OUT ?= build/signoff/gerbera

.PHONY: setup signoff test pytest sim wire2x plots pending rig char crossings crossings-first crossings-second loop-mismatch loop-mismatch-doc

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice 45 (with OSDI) is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: the sign-off command 'signoff' is not on PATH"; exit 1; }
	@test -f "$${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" || { echo "setup: no ASAP7 kit under PDK_ROOT"; exit 1; }
	@for tool in verilator iverilog yosys; do command -v $$tool >/dev/null || { echo "setup: $$tool (the logic bench) is not on PATH"; exit 1; }; done

# The main job: every check of the sign-off, at every corner. Its last line is the verdict.
signoff: setup
	signoff run $(CONFIG) --out $(OUT)

# The tests: the extractors' tests, then the whole sign-off run; fails on a test failure or SIGNOFF FAIL.
test: setup pytest
	signoff run $(CONFIG) --out $(OUT)
	@echo "== signoff/pending: rows not met yet, each with its figure and reason"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# While designing: one bench at one corner.
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The doubled-wire study (the specification's "report how each margin moves when wire loads double").
wire2x: setup
	signoff run $(CONFIG) -D wire_ff=0.30 --out build/signoff/gerbera-wire2x

# Plots for the datasheet, from a finished run in $(OUT) made from commit $(COMMIT) (doc/plots.py says which files it reads).
plots:
	$(PYTHON) doc/plots.py --commit "$(COMMIT)" $(OUT) doc

pending:
	@cat signoff/pending

# A design rig that no row reads (signoff/rigs.toml.in), at one corner and reference frequency:
#   make rig RIG=inject CORNER=ss FREF=562.5e6
#   make rig RIG=loop_logic CORNER=tt FREF=500e6
RIG ?= inject
FREF ?= 500e6
rig:
	@mkdir -p build
	cat $(CONFIG) signoff/rigs.toml.in > build/gerbera-rigs.toml
	signoff sim build/gerbera-rigs.toml $(RIG) --corner $(CORNER) --at fref=$(FREF)

# The characterisation decks that no row reads (signoff/char.toml.in), at tt, ss and ff, then their
# figures into doc/characterisation.md: make char
# cp_mismatch runs two ngspice processes of its own, so its runs go one at a time after the decks, which
# run CHAR_JOBS at once.
CHAR_BENCHES := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/char.toml.in)
CHAR_CORNERS := tt ss ff
CHAR_OUT ?= build/char
CHAR_JOBS ?= 2
char_runs = $(foreach bench,$(1),$(foreach corner,$(CHAR_CORNERS),$(CHAR_OUT)/$(bench).$(corner).log))
CHAR_DECK_RUNS := $(call char_runs,$(filter-out cp_mismatch,$(CHAR_BENCHES)))
CHAR_PAIR_RUNS := $(call char_runs,$(filter cp_mismatch,$(CHAR_BENCHES)))
char:
	@mkdir -p $(CHAR_OUT)
	cat $(CONFIG) signoff/char.toml.in > $(CHAR_OUT)/gerbera-char.toml
	rm -f $(CHAR_DECK_RUNS) $(CHAR_PAIR_RUNS)
	git describe --always --dirty > $(CHAR_OUT)/commit
	$(MAKE) -j$(CHAR_JOBS) $(CHAR_DECK_RUNS)
	$(MAKE) -j1 $(CHAR_PAIR_RUNS)
	$(PYTHON) doc/characterisation.py $(CHAR_OUT) doc/characterisation.md

$(CHAR_OUT)/%.log:
	@echo "char: $(basename $*) at $(subst .,,$(suffix $*))"
	signoff sim $(CHAR_OUT)/gerbera-char.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out $(CHAR_OUT)/$* > $@.part 2>&1; \
	echo "signoff_exit = $$?" >> $@.part
	mv $@.part $@

# The corners' crossings (signoff/crossings.toml.in): each block's shortest bench once at each crossing,
# then every figure into doc/crossings.md: make crossings
# A bench run at one reference frequency is named BENCH-FREF (supply-437.5e6).
# osc, monitor and supply run two ngspice processes of their own, so their runs go one at a time in one queue
# and the decks one at a time in another, three processes in all. The decks in CROSS_LATE follow them in the
# first queue to even out the two.
CROSS_BENCHES := osc monitor supply-437.5e6 supply-562.5e6 char_ring char_cp char_cp_mdll char_div8 char_pfd \
  char_lockwin char_doubler char_monitor char_force
CROSS_CORNERS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSS_PAIRS := osc monitor supply-437.5e6 supply-562.5e6
CROSS_LATE := char_monitor char_force
CROSS_OUT ?= build/crossings
cross_runs = $(foreach bench,$(1),$(foreach corner,$(CROSS_CORNERS),$(CROSS_OUT)/$(bench).$(corner).log))
CROSS_RUNS := $(call cross_runs,$(CROSS_BENCHES))
CROSS_FIRST_RUNS := $(call cross_runs,$(CROSS_PAIRS) $(CROSS_LATE))
CROSS_SECOND_RUNS := $(call cross_runs,$(filter-out $(CROSS_PAIRS) $(CROSS_LATE),$(CROSS_BENCHES)))
temp_ss_cold := -40
temp_ff_hot_low := 125
temp_ss_rc_low := 125
temp_ff_rc_high := -40
crossings:
	@mkdir -p $(CROSS_OUT)
	cat $(CONFIG) signoff/char.toml.in signoff/crossings.toml.in > $(CROSS_OUT)/gerbera-crossings.toml
	rm -f $(CROSS_RUNS)
	git describe --always --dirty > $(CROSS_OUT)/commit
	$(MAKE) -j2 crossings-first crossings-second
	$(PYTHON) doc/crossings.py $(CROSS_OUT) doc/crossings.md

crossings-first:
	$(MAKE) -j1 $(CROSS_FIRST_RUNS)

crossings-second:
	$(MAKE) -j1 $(CROSS_SECOND_RUNS)

# osc and supply judge rows at both temperature ends; at a crossing they run at the crossing's own temperature
cross_bench = $(firstword $(subst -, ,$(basename $*)))
cross_fref = $(word 2,$(subst -, ,$(basename $*)))
cross_corner = $(subst .,,$(suffix $*))
$(CROSS_OUT)/%.log:
	@echo "crossings: $(basename $*) at $(cross_corner)"
	signoff sim $(CROSS_OUT)/gerbera-crossings.toml $(cross_bench) --corner $(cross_corner) \
	  $(if $(filter osc supply,$(cross_bench)),--at temp=$(temp_$(cross_corner))) $(if $(cross_fref),--at fref=$(cross_fref)) \
	  --out $(CROSS_OUT)/$* > $@.part 2>&1; \
	echo "signoff_exit = $$?" >> $@.part
	mv $@.part $@

# The loop bench under mismatch (design review R12): the nominal devices, then seeds 1-8 of delvtrand N(0, 15 mV)
# on every transistor, at ss 562.5 MHz, one signoff run each, one after another (each runs two ngspice
# processes), then doc/loop_mismatch.md from their logs. Fails when a run fails. A run takes 8-10 minutes here.
LOOP_SEEDS ?= 1 2 3 4 5 6 7 8
LOOP_CORNER ?= ss
LOOP_FREF ?= 562.5e6
LOOP_OUT ?= build/loop-mismatch
loop-mismatch:
	@mkdir -p $(LOOP_OUT)
	cat $(CONFIG) signoff/rigs.toml.in > $(LOOP_OUT)/gerbera-rigs.toml
	git describe --always --dirty > $(LOOP_OUT)/commit
	@for seed in nominal $(LOOP_SEEDS); do \
	  name=seed$$seed; [ $$seed = nominal ] && name=nominal; \
	  echo "loop-mismatch: $$name at $(LOOP_CORNER) $(LOOP_FREF) Hz"; \
	  rm -f $(LOOP_OUT)/$$name.log; \
	  cp $(LOOP_OUT)/commit $(LOOP_OUT)/$$name.commit; \
	  LOOP_SEED=$$seed signoff sim $(LOOP_OUT)/gerbera-rigs.toml loop_mismatch --corner $(LOOP_CORNER) \
	    --at fref=$(LOOP_FREF) --out $(LOOP_OUT)/$$name > $(LOOP_OUT)/$$name.log.part 2>&1; \
	  echo "signoff_exit = $$?" >> $(LOOP_OUT)/$$name.log.part; \
	  mv $(LOOP_OUT)/$$name.log.part $(LOOP_OUT)/$$name.log; \
	done
	$(MAKE) loop-mismatch-doc

loop-mismatch-doc:
	$(PYTHON) doc/loop_mismatch.py $(LOOP_OUT) doc/loop_mismatch.md --nominal --seeds $(LOOP_SEEDS)
