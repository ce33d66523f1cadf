PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/load_ramp

.PHONY: all clean

# Node currents through the slow load ramp at typical: the nominal cells at 3.3 V, samples 18 at
# 3.3 V and 13 at 1.5 V, the worst of the locked draw before the steering pair, and samples 22
# and 14 at 1.5 V, the highest and the least VOUT with it.
all:
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS) nominal 3.3
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS) 18 3.3
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS) 13 1.5
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS) 22 1.5
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS) 14 1.5

clean:
	rm -rf $(RUNS)
