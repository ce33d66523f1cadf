PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/share_loop
JOBS ?= 3
SAMPLES ?= 30

.PHONY: all gain stability windup startup clean

# The parts share the cells folder and JOBS, so they run one after the other.
.NOTPARALLEL:

all: gain stability windup startup

gain:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) SAMPLES=$(SAMPLES) ./gain.sh $(RUNS)

stability:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) SAMPLES=$(SAMPLES) ./stability.sh $(RUNS)

windup:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) SAMPLES=$(SAMPLES) ./windup.sh $(RUNS)

startup:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) SAMPLES=$(SAMPLES) ./startup.sh $(RUNS)

clean:
	rm -rf $(RUNS)
