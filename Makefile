# telduty

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup lock coldstart halfstep phasenoise noisecheck test unit signoff clean

# Python packages and the tools that the benches call
setup: $(VENV)/.done
	@for tool in ngspice openvaf iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

# Settling run at tt: lock times, duty and phase error and the lock-transient plot. signoff
# sim exits non-zero here, because the rows of the transistor run go unmeasured, so the
# target checks that the settling run itself finished and plotted.
lock: setup
	@mkdir -p build && touch build/lock.start
	-WHOLELOOP_RUNS=settling WHOLELOOP_PLOT=$(CURDIR)/doc/img/lock.png \
	  signoff sim signoff/telduty.toml wholeloop --corner tt --out build/lock
	@test doc/img/lock.png -nt build/lock.start || { echo "the settling run did not finish"; exit 1; }

# Loop bench at ss, with the plot of its cold start at N = 12
coldstart: setup
	@mkdir -p build && touch build/coldstart.start
	LOOP_PLOT=$(CURDIR)/doc/img/coldstart.png signoff sim signoff/telduty.toml loop --corner ss \
	  --out build/coldstart
	@test doc/img/coldstart.png -nt build/coldstart.start || { echo "no cold-start plot"; exit 1; }

# Settling run at tt at half its time step, to see how its figures move
halfstep: setup
	-WHOLELOOP_RUNS=settling WHOLELOOP_STEP=2p \
	  signoff sim signoff/telduty.toml wholeloop --corner tt --out build/halfstep

# Noise bench at tt with its plot of phase noise by source
phasenoise: setup
	@mkdir -p build && touch build/phasenoise.start
	NOISE_PLOT=$(CURDIR)/doc/img/phase_noise.png signoff sim signoff/telduty.toml noise --corner tt \
	  --out build/phasenoise
	@test doc/img/phase_noise.png -nt build/phasenoise.start || { echo "no phase-noise plot"; exit 1; }

# Ring's noise estimate against a transient with seeded random sources on its nodes, outside CI
noisecheck: setup
	signoff sim signoff/telduty.toml noisecheck --corner tt --out build/noisecheck

unit: setup
	python3 -m unittest discover -s tests -v

signoff: setup
	signoff lock
	signoff run signoff/telduty.toml

test: unit signoff

clean:
	rm -rf build
