PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/fresh_draw
TOOL := ../../build/signoff
JOBS ?= 3
FIRST_SEED ?= 7001
SAMPLES ?= 100

.PHONY: all clean

# A fresh mismatch draw at the typical corner, with seeds that no locked sample uses, and seed 1
# again beside the sign-off tool's own run of it.
all:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) ./draw.sh $(RUNS)/draw draw.points $(FIRST_SEED) $(SAMPLES)
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) ./draw.sh $(RUNS)/reference reference.points 1 1
	awk -v first=$(FIRST_SEED) -v samples=$(SAMPLES) -f summary.awk draw.points \
	  $(RUNS)/draw/seed_*/*/status $(RUNS)/draw/seed_*/*/run.out | tee $(RUNS)/summary.txt
	./compare.sh $(RUNS)/reference reference.points $(TOOL) | tee $(RUNS)/reference.txt

clean:
	rm -rf $(RUNS)
