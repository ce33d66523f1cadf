PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/share_loop
JOBS ?= 3
SAMPLES ?= 30
VARIANTS ?= committed before v1 v2 v3 v4 v5 v6 v7 v8

.PHONY: all gain stability windup startup clean

# The parts share the cells folder and JOBS, so they run one after the other.
.NOTPARALLEL:

all: gain stability windup startup

gain:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) SAMPLES=$(SAMPLES) VARIANTS="$(VARIANTS)" ./gain.sh $(RUNS)

stability:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) SAMPLES=$(SAMPLES) VARIANTS="$(VARIANTS)" ./stability.sh $(RUNS)

windup:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) SAMPLES=$(SAMPLES) VARIANTS="$(VARIANTS)" ./windup.sh $(RUNS)

startup:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) SAMPLES=$(SAMPLES) VARIANTS="$(VARIANTS)" ./startup.sh $(RUNS)

clean:
	rm -rf $(RUNS)
