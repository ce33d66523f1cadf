PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/pair_offset
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
CELL := ../../cells/ldo_pair.spice
SAMPLES ?= 200
VOUT_PER_INPUT := 2.4
SEED_LOGS := $(patsubst %,$(RUNS)/seed_%.log,$(shell seq 1 $(SAMPLES)))

.PHONY: all gm_over_id offset clean

all: gm_over_id offset

gm_over_id: $(RUNS)/gm_over_id.log

offset: $(RUNS)/offset_$(SAMPLES).log

# GM/ID OF ONE DEVICE
# One folder and one thread per run, with the kit's .spiceinit beside the deck.
$(RUNS)/gm_over_id.log: gm_over_id.cir
	mkdir -p $(RUNS)/gm_over_id
	cp $< $(RUNS)/gm_over_id/deck.cir
	cp $(SPICEINIT) $(RUNS)/gm_over_id/
	cd $(RUNS)/gm_over_id && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ngspice -b deck.cir > run.out 2>&1
	grep -E '^[a-z_0-9]+ *= ' $(RUNS)/gm_over_id/run.out | grep -vE '^(tnom|temp|doanalyses)' > $@
	@cat $@

# MONTE CARLO SEEDS
# One seed per run. Stop if the seed line was not found, since the run would then repeat seed 1.
$(RUNS)/seed_%.log: pair_offset.cir $(CELL)
	mkdir -p $(RUNS)/seed_$*
	sed 's/^set rndseed=1$$/set rndseed=$*/' pair_offset.cir > $(RUNS)/seed_$*/deck.cir
	grep -q '^set rndseed=$*$$' $(RUNS)/seed_$*/deck.cir
	cp $(CELL) $(SPICEINIT) $(RUNS)/seed_$*/
	cd $(RUNS)/seed_$* && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ngspice -b deck.cir > run.out 2>&1
	grep -E '^[a-z_0-9]+ *= ' $(RUNS)/seed_$*/run.out | grep -vE '^(tnom|temp|doanalyses)' > $@
	grep -q '^offset_uv ' $@

# STATISTICS OVER ALL SEEDS
$(RUNS)/offset_$(SAMPLES).log: $(SEED_LOGS) statistics.awk
	@awk -v vout_per_input=$(VOUT_PER_INPUT) -f statistics.awk $(SEED_LOGS) > $@
	@cat $@

clean:
	rm -rf $(RUNS)
