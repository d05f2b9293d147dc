# first-stage current over mismatch at the specification's corners and the fast hot crossing, outside CI
FIRST_STAGE_SAMPLES ?= 20
FIRST_STAGE_JOBS ?= 2
FIRST_STAGE_CORNERS ?= tt ss_hot ss_cold ff_cold
FIRST_STAGE_CROSSINGS ?= ff_hot_high

first_stage_empty :=
first_stage_list = $(subst $(first_stage_empty) $(first_stage_empty),$(strip ,),$(strip $(1)))

.PHONY: first-stage

# a run that fails a row still leaves its values, so signoff's exit status only gets a message
# and benches/first_stage.py fails on any run, sample or value that is missing
first-stage: all
	@mkdir -p build/first_stage
	for corner in $(FIRST_STAGE_CORNERS); do \
	  signoff sim -j $(FIRST_STAGE_JOBS) signoff/coulna.toml cal --corner $$corner \
	    --samples $(FIRST_STAGE_SAMPLES) --out build/first_stage/$$corner \
	    || echo "signoff sim ended non-zero at $$corner"; \
	done
	for corner in $(FIRST_STAGE_CROSSINGS); do \
	  signoff sim -j $(FIRST_STAGE_JOBS) benches/crossings.toml cal --corner $$corner \
	    --samples $(FIRST_STAGE_SAMPLES) --out build/first_stage/$$corner \
	    || echo "signoff sim ended non-zero at $$corner"; \
	done
	$(PYTHON) benches/first_stage.py --samples $(FIRST_STAGE_SAMPLES) \
	  --corners $(call first_stage_list,$(FIRST_STAGE_CORNERS) $(FIRST_STAGE_CROSSINGS)) \
	  $(addprefix build/first_stage/,$(FIRST_STAGE_CORNERS) $(FIRST_STAGE_CROSSINGS))
