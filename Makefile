# Trock build and verification
SIGNOFF ?= signoff
CONFIG := signoff/trock.toml
CORNER ?= tt

.PHONY: all loop vco div4_ctrl test signoff lock clean

all: test signoff

# typical-corner transistor loop with its table
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

vco div4_ctrl:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build spec
