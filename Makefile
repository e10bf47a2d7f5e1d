# telduty

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup lock coldstart halfstep crossings test unit signoff clean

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

# Block benches and the loop bench once at each crossing of the corners, two at a time.
# Finished runs in build/crossings are kept, so delete a run's folder to repeat it.
crossings: setup
	python3 model/crossings.py --out build/crossings --jobs 2

unit: setup
	python3 -m unittest discover -s tests -v

signoff: setup
	signoff lock
	signoff run signoff/telduty.toml

test: unit signoff

clean:
	rm -rf build
