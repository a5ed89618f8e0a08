PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lane test unit signoff pending tables channel-plot clean

lane:
	signoff sim signoff/writepath.toml lane --corner tt
	cat build/signoff/writepath.sim.lane/spec/table.md

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

tables:
	$(PYTHON) -m writepath.sizing

channel-plot:
	$(PYTHON) -m writepath.channel plot

clean:
	rm -rf build
