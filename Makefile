PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := build/packages.stamp
DEV_DECKS := $(wildcard benches/dev/*.sp)

export PIP_DISABLE_PIP_VERSION_CHECK = 1
export PIP_ROOT_USER_ACTION = ignore

.PHONY: lane test unit signoff pending tables channel-plot dev-decks drift mismatch clean

# pinned python packages, installed once per build folder
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build
	touch $@

lane: $(PACKAGES)
	signoff sim signoff/writepath.toml lane --corner tt
	cat build/signoff/writepath.sim.lane/spec/table.md

test: $(PACKAGES)
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) pending

unit: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: $(PACKAGES)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

tables: $(PACKAGES)
	$(PYTHON) -m writepath.sizing

channel-plot: $(PACKAGES)
	$(PYTHON) -m writepath.channel plot

# every development deck once at tt, each in its own folder under build/dev
dev-decks: $(PACKAGES)
	@failed=0; for deck in $(DEV_DECKS); do \
		if $(PYTHON) -m writepath.spice $$deck --corner tt > /dev/null; then echo "ran    $$deck"; \
		else echo "FAILED $$deck"; failed=1; fi; \
	done; exit $$failed

# benches whose CPU time does not fit in CI yet, run at the locked corners and recorded in doc/
drift: $(PACKAGES)
	for corner in tt ss ff; do \
		signoff sim benches/long.toml drift --corner $$corner --out build/signoff/long.drift.$$corner || exit 1; \
	done

mismatch: $(PACKAGES)
	signoff sim benches/long.toml mismatch --corner tt

clean:
	rm -rf build
