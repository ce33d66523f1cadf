PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/review2
DECKS := $(wildcard case*/*.cir)
LOGS := $(patsubst %.cir,$(RUNS)/%.log,$(DECKS))

.PHONY: all clean

all: $(LOGS)

# One folder and one thread per run, with the kit's .spiceinit beside the deck.
$(RUNS)/%.log: %.cir
	mkdir -p $(RUNS)/$*
	cp $< $(RUNS)/$*/deck.cir
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUNS)/$*/
	cd $(RUNS)/$* && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ngspice -b deck.cir > run.out 2>&1
	grep -E '^[a-z_0-9]+ *= ' $(RUNS)/$*/run.out | grep -vE '^(tnom|temp|doanalyses)' > $@
	@cat $@

clean:
	rm -rf $(RUNS)
