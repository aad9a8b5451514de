# ==============================================================================
# Makefile   PAULA simulation, sign-off and tests
# ==============================================================================

CONFIG   := signoff/paula.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
PYTHON   ?= python3
SIM      := signoff sim $(CONFIG)
BENCHES  := lin_r1 lin_r2 noise settle supply current startup \
            stab_exc stab_ia stab_bg stab_sum bg_temp bg_nostart noise_ia noise_bg noise_share bg_dv model
LIN      := build/signoff/paula.sim.lin_r1 build/signoff/paula.sim.lin_r2

.PHONY: all test signoff pytest layout picture trim sweep spread review plot model_plot crossings mismatch_ff datasheet $(BENCHES)

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS      := build/layout/brokaw.gds
ANNOTATED := build/extracted/brokaw_annotated.spice

# ------------------------------------------------------------------------------
# Main job: whole circuit at tt on both ranges
# ------------------------------------------------------------------------------

all: layout
	$(SIM) lin_r1 --corner tt --samples 0
	$(SIM) lin_r2 --corner tt --samples 0
	$(PYTHON) benches/curve.py $(LIN)

# ------------------------------------------------------------------------------
# Tests: every configuration, then the own tests
# ------------------------------------------------------------------------------

# The open list is printed at the end whatever the outcome, so every log holds it.
test: layout
	@status=0; $(MAKE) --no-print-directory signoff pytest || status=$$?; \
	  echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

signoff: layout $(ANNOTATED)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Drawn Brokaw cell: Magic writes the GDS, then EXTBlock is added for rppd
# ------------------------------------------------------------------------------

layout: $(GDS) $(ANNOTATED)

$(GDS): layout/brokaw.tcl layout/extblock.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/brokaw.tcl > magic.log 2>&1 \
	  || { cat magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/brokaw_magic.gds $@

# schematic devices with the extracted wiring capacitance, for the whole circuit
$(ANNOTATED): $(GDS) layout/annotate.py spice/brokaw.sp spice/bg_core.sp spice/bg_amp.sp spice/bg_cascode.sp spice/bg_startup.sp
	signoff extract signoff/brokaw.toml brokaw
	$(PYTHON) layout/annotate.py build/extracted/brokaw.spice $@

# small PNG of the drawn cell for the documents
picture: $(GDS)
	klayout -zz -rd gds=$(GDS) -rd png=doc/brokaw_layout.png -r layout/picture.py

# ------------------------------------------------------------------------------
# One bench at one corner (make noise CORNER=ss_hot)
# ------------------------------------------------------------------------------

$(BENCHES): layout
	$(SIM) $@ --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

# curvature code search over all 16 codes at tt
trim: layout
	$(PYTHON) benches/trim.py

# runs named by the design review
review: layout
	mkdir -p build/review
	$(SIM) bg_temp --samples 0 2>&1 | tee build/review/bg_temp.log
	$(SIM) supply --corner tt --samples 0 --at code=0,15 2>&1 | tee build/review/supply_codes.log
	$(SIM) bg_nostart --samples 0 2>&1 | tee build/review/bg_nostart.log
	$(SIM) noise_ia --corner ss_hot --samples 0 2>&1 | tee build/review/noise_ia.log
	$(SIM) noise_bg --samples 0 2>&1 | tee build/review/noise_bg.log
	$(SIM) noise_share --corner ss_hot --samples 0 2>&1 | tee build/review/noise_share.log
	sh benches/selft_off.sh 2>&1 | tee build/review/selft_off.log

# VO against temperature and its nonlinearity, as a small PNG
plot: all
	$(PYTHON) benches/curve.py --plot doc/vo_curve.png $(LIN)

# model nonlinearity in 0.1 C steps, its code table and block table, from model runs at three corners
MODEL_RUNS    := build/model_plot
MODEL_CORNERS := tt ff_cold ss_hot

model_plot: layout
	rm -rf $(MODEL_RUNS)
	for corner in $(MODEL_CORNERS); do \
	  $(SIM) model --corner $$corner --samples 0 --out $(MODEL_RUNS)/$$corner || exit 1; \
	done
	$(PYTHON) benches/model_bench.py plot doc/model_nonlinearity.png \
	  $(foreach corner,$(MODEL_CORNERS),$(MODEL_RUNS)/$(corner)/spec/model/$(corner))
	$(PYTHON) benches/model_bench.py codes \
	  $(foreach corner,tt ss_hot ff_cold,$(MODEL_RUNS)/$(corner)/spec/model/$(corner)) > $(MODEL_RUNS)/codes.txt
	cat $(MODEL_RUNS)/codes.txt
	for corner in ff_cold ss_hot; do \
	  $(PYTHON) benches/model_bench.py blocks $(MODEL_RUNS)/tt/spec/model/tt $(MODEL_RUNS)/$$corner/spec/model/$$corner || exit 1; \
	done > $(MODEL_RUNS)/blocks.txt
	cat $(MODEL_RUNS)/blocks.txt

# ------------------------------------------------------------------------------
# Mismatch and code-search records, outside CI
# ------------------------------------------------------------------------------

SWEEP      ?= build/sweep
SAMPLES    ?= 200
JOBS       ?= 3
SWEEP_SETS  = $(shell $(PYTHON) benches/sweep.py sets)
TRIM_CODES := $(shell seq -s , 0 15)

# The sets run one after another, JOBS samples at a time. A failed sample is
# recorded with its reason and counts against yield. A set that did not finish
# is named in doc/sweep.rst with its reason, and then the target fails.
sweep: layout
	rm -rf $(SWEEP)
	$(PYTHON) benches/sweep.py config $(SWEEP)/sweep.toml
	signoff validate $(SWEEP)/sweep.toml
	$(MAKE) --no-print-directory -j 1 -k $(SWEEP)/trim/lin_r1.log $(SWEEP)/trim/lin_r2.log \
	  $(addprefix $(SWEEP)/records/,$(addsuffix .csv,$(SWEEP_SETS))); made=$$?; \
	  $(PYTHON) benches/sweep.py summary $(SWEEP) $(SAMPLES) doc/sweep.rst && exit $$made

# code search of one range, as benches/trim.py runs it
$(SWEEP)/trim/%.log:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $* --corner tt --samples 0 --at code=$(TRIM_CODES) -j $(JOBS) --out $(SWEEP)/runs/trim.$* \
	  > $@.part 2>&1; echo "signoff exit $$?" >> $@.part
	@mv $@.part $@

# one set, logged as BENCH.CORNER
$(SWEEP)/logs/%.log:
	@mkdir -p $(@D)
	signoff sim $(SWEEP)/sweep.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples $(SAMPLES) -j $(JOBS) --out $(SWEEP)/runs/$* > $@.part 2>&1; echo "signoff exit $$?" >> $@.part
	@mv $@.part $@

.PRECIOUS: $(SWEEP)/logs/%.log

$(SWEEP)/records/%.csv: $(SWEEP)/logs/%.log
	$(PYTHON) benches/sweep.py record $(SWEEP) $* $(SAMPLES) $@

# ------------------------------------------------------------------------------
# Spread of VO at 0 C by block, outside CI
# ------------------------------------------------------------------------------

SPREAD         ?= build/spread
SPREAD_SAMPLES := $(if $(filter file,$(origin SAMPLES)),16,$(SAMPLES))
SPREAD_BENCHES := lin_r1 lin_r2 bg_temp model

# One run of the four benches with the same seeds, then the split by block in
# doc/spread.rst. The table step fails on a run that gave no figure.
spread: layout
	rm -rf $(SPREAD)
	mkdir -p $(SPREAD)
	signoff sim $(CONFIG) $(SPREAD_BENCHES) --corner tt --samples $(SPREAD_SAMPLES) -j 2 --out $(SPREAD)/runs \
	  > $(SPREAD)/sim.log 2>&1; echo "signoff exit $$?" >> $(SPREAD)/sim.log
	$(PYTHON) benches/spread.py table $(SPREAD) $(SPREAD_SAMPLES) doc/spread.rst

# ------------------------------------------------------------------------------
# Crossings of the supply and temperature ranges, outside CI
# ------------------------------------------------------------------------------

CROSSINGS := build/crossings
MISMATCH  := build/mismatch_ff
COMMA     := ,
CROSS_RUNS = $(shell $(PYTHON) benches/crossings.py runs)

STUDY_crossings := signoff/crossings.toml
STUDY_parts     := $(CROSSINGS)/parts.toml

# The table step fails on a run that gave no figure or on a missed limit, after
# writing build/crossings/tables.rst.
crossings: layout
	rm -rf $(CROSSINGS)
	$(PYTHON) benches/crossings.py config $(CROSSINGS)
	signoff validate $(STUDY_crossings)
	signoff validate $(STUDY_parts)
	$(MAKE) --no-print-directory -j $(JOBS) $(addprefix $(CROSSINGS)/logs/,$(addsuffix .log,$(CROSS_RUNS)))
	$(PYTHON) benches/crossings.py table $(CROSSINGS) $(CROSSINGS)/tables.rst

# one run, logged as STUDY.BENCH.CORNER
$(CROSSINGS)/logs/%.log:
	@mkdir -p $(@D)
	signoff sim $(STUDY_$(word 1,$(subst ., ,$*))) $(word 2,$(subst ., ,$*)) \
	  --corner $(word 3,$(subst ., ,$*)) --samples 0 -j 1 --out $(CROSSINGS)/runs/$* \
	  $(if $(findstring .startup.,$*),--at tramp=10u$(COMMA)1m) > $@.part 2>&1; \
	  echo "signoff exit $$?" >> $@.part
	@mv $@.part $@

# 16 mismatch samples of both linearity rows at the locked ff_cold corner
mismatch_ff:
	rm -rf $(MISMATCH)
	$(PYTHON) benches/crossings.py mismatch $(MISMATCH)/mismatch_ff.toml
	signoff validate $(MISMATCH)/mismatch_ff.toml
	signoff sim $(MISMATCH)/mismatch_ff.toml lin_r1 lin_r2 --samples 16 -j 2 --out $(MISMATCH)/runs \
	  > $(MISMATCH)/sim.log 2>&1; echo "signoff exit $$?" >> $(MISMATCH)/sim.log
	$(PYTHON) benches/crossings.py samples $(MISMATCH) $(MISMATCH)/tables.rst

# ------------------------------------------------------------------------------
# Datasheet figures and curves, outside CI
# ------------------------------------------------------------------------------

DATASHEET := build/datasheet
DATASHEET_RUNS = $(shell $(PYTHON) benches/datasheet.py runs)
BROKAW_DRAWN := brokaw=217.76x444.0

# The table step fails on a run that gave no figure, after writing
# build/datasheet/tables.rst.
datasheet: layout
	rm -rf $(DATASHEET)
	$(PYTHON) benches/datasheet.py config $(DATASHEET)
	signoff validate $(DATASHEET)/datasheet.toml
	$(MAKE) --no-print-directory -j $(JOBS) $(addprefix $(DATASHEET)/logs/,$(addsuffix .log,$(DATASHEET_RUNS)))
	$(PYTHON) layout/area.py --drawn $(BROKAW_DRAWN) spice/paula.sp > $(DATASHEET)/area.txt; status=$$?; cat $(DATASHEET)/area.txt; exit $$status
	$(PYTHON) benches/datasheet.py table $(DATASHEET) $(DATASHEET)/tables.rst
	$(PYTHON) benches/datasheet.py plot $(DATASHEET) doc

# one run, logged as BENCH.CORNER
$(DATASHEET)/logs/%.log:
	@mkdir -p $(@D)
	signoff sim $(DATASHEET)/datasheet.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out $(DATASHEET)/runs/$* > $@.part 2>&1; \
	  echo "signoff exit $$?" >> $@.part
	@mv $@.part $@
