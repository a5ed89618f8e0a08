PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := build/packages.stamp
DEV_DECKS := $(wildcard benches/dev/*.sp)

export PIP_DISABLE_PIP_VERSION_CHECK = 1
export PIP_ROOT_USER_ACTION = ignore

.PHONY: lane test unit signoff pending tables channel-plot dev-decks drift mismatch crossed wire2x flow clean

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

# every development deck once at tt, each in its own folder under build/dev; the interpolator
# decks take the tt band and the loops' settled levels that the pi bench's start point measures
TT_LOOPS := band_code=0,ramp_start=0.4384,vth_start=0.3414
DEV_ARGS_interpolator_boundary := --at boundary=1,$(TT_LOOPS)
DEV_ARGS_interpolator_polarity := --at $(TT_LOOPS)
DEV_ARGS_interpolator_start := --at $(TT_LOOPS)
DEV_ARGS_pi_ring_free := --at ramp_start=0.4384
DEV_ARGS_pi_ring_lock := --at band_code=0,ramp_start=0.4384,fin=3e9
DEV_ARGS_pi_ring_lock_offset := --at band_code=0,ramp_start=0.4384,shift=0,stop=9n
DEV_ARGS_pi_ring_shift := --at band_code=0,ramp_start=0.4384,group=1,shift=0.01,stop=16n

dev-decks: $(PACKAGES)
	@failed=0; for deck in $(DEV_DECKS); do \
		name=$$(basename $$deck .sp); \
		case $$name in \
			interpolator_boundary) args="$(DEV_ARGS_interpolator_boundary)";; \
			interpolator_polarity) args="$(DEV_ARGS_interpolator_polarity)";; \
			interpolator_start) args="$(DEV_ARGS_interpolator_start)";; \
			pi_ring_free) args="$(DEV_ARGS_pi_ring_free)";; \
			pi_ring_lock) args="$(DEV_ARGS_pi_ring_lock)";; \
			pi_ring_lock_offset) args="$(DEV_ARGS_pi_ring_lock_offset)";; \
			pi_ring_shift) args="$(DEV_ARGS_pi_ring_shift)";; \
			*) args="";; \
		esac; \
		if $(PYTHON) -m writepath.spice $$deck --corner tt $$args > /dev/null; then echo "ran    $$deck"; \
		else echo "FAILED $$deck"; failed=1; fi; \
	done; exit $$failed

# one bench of the sign-off alone, at the corners its rows hold
drift: $(PACKAGES)
	for corner in tt ss ff; do \
		signoff sim signoff/writepath.toml drift --corner $$corner --out build/signoff/drift.$$corner || exit 1; \
	done

# the logic's OpenROAD flow bench, outside the sign-off while it costs 110 to 116 CPU minutes
flow: $(PACKAGES)
	signoff sim benches/flow.toml flow --corner tt --out build/signoff/flow

# the sign-off's mismatch bench alone
mismatch: $(PACKAGES)
	signoff sim signoff/writepath.toml mismatch --corner tt --out build/signoff/mismatch.tt

# the crossings of the specification's ranges, four runs side by side (two ngspice jobs each),
# then the table in doc/crossed.rst
crossed: $(PACKAGES)
	@failed=0; \
	signoff sim benches/crossed.toml crossed --corner ss --at temp=0 --out build/crossed/ss_cold > build/crossed.ss_cold.log 2>&1 & \
	signoff sim benches/crossed.toml crossed --corner ff --at temp=105 --at vdd=0.665 --out build/crossed/ff_hot_low > build/crossed.ff_hot_low.log 2>&1 & \
	signoff sim benches/crossed.toml crossed --corner ss --at res_scale=0.8 --at cap_scale=0.9 --out build/crossed/ss_fast_passives > build/crossed.ss_fast_passives.log 2>&1 & \
	signoff sim benches/crossed.toml crossed --corner ff --at res_scale=1.2 --at cap_scale=1.1 --out build/crossed/ff_slow_passives > build/crossed.ff_slow_passives.log 2>&1 & \
	wait; \
	$(PYTHON) -m writepath.crossed build/crossed > doc/crossed_table.rst || failed=1; \
	cat doc/crossed_table.rst; exit $$failed

# every bench whose deck holds an interpolator, with its wire loads doubled, at tt, ss and ff
# (mismatch at tt, its rows' corner), then the table in doc/wire2x_table.rst beside the figures of
# the last sign-off run at the locked loads (make signoff)
WIRE2X_BENCHES := lane blocks drift pi idle

wire2x: $(PACKAGES)
	@failed=0; \
	signoff sim signoff/writepath.toml $(WIRE2X_BENCHES) --corner tt,ss,ff --at pi_wire_scale=2 -j 6 \
		--out build/wire2x/corners > build/wire2x.corners.log 2>&1 || failed=1; \
	signoff sim signoff/writepath.toml mismatch --corner tt --at pi_wire_scale=2 \
		--out build/wire2x/mismatch > build/wire2x.mismatch.log 2>&1 || failed=1; \
	$(PYTHON) -m writepath.wire2x build/wire2x build/signoff/writepath > build/wire2x_table.rst \
		&& cp build/wire2x_table.rst doc/wire2x_table.rst || failed=1; \
	cat build/wire2x_table.rst; exit $$failed

clean:
	rm -rf build
