# Trock build and verification
SIGNOFF ?= signoff
CONFIG := signoff/trock.toml
CORNER ?= tt
BLOCK_BENCHES := vco div4 div4_ctrl pfd_cp refdiv2 div8 c2c outgate

.PHONY: all loop blocks $(BLOCK_BENCHES) test signoff lock clean

all: test signoff

# typical-corner transistor loop with its table
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# every block bench at one corner, one after another
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
