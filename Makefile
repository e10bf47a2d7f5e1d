# telduty

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup lock coldstart halfstep phasenoise noisecheck mismatch wireload crossings test unit signoff clean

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

# Converter balance over 200 mismatch draws at tt and ss, with make -j2 on two cores.
# Each corner runs in parts of 50 draws, because the bench's time-out is 25 minutes.
# The parts ignore the exit status of signoff sim, so that one failed part does not
# stop the others, and the summary reports every miss and failure from the logs.
MISMATCH_CORNERS := tt ss
MISMATCH_PARTS := 1-50 51-100 101-150 151-200
MISMATCH_RUNS := $(foreach corner,$(MISMATCH_CORNERS),$(addprefix mismatch-$(corner)-,$(MISMATCH_PARTS)))
.PHONY: $(MISMATCH_RUNS)

mismatch: $(MISMATCH_RUNS)
	@mkdir -p doc/data
	@status=0; for corner in $(MISMATCH_CORNERS); do \
	  python3 model/mismatch.py --corner $$corner --draws 1-200 --out doc/data/mismatch_$$corner.txt \
	    $(foreach part,$(MISMATCH_PARTS),build/mismatch/$$corner/$(part)/spec/converter/$$corner/command.log) \
	    || status=1; done; exit $$status

$(MISMATCH_RUNS): mismatch-%: setup
	-corner=$(firstword $(subst -, ,$*)); draws=$(subst $(firstword $(subst -, ,$*))-,,$*); \
	  CONVERTER_DRAWS=$$draws signoff sim signoff/telduty.toml converter --corner $$corner -j 1 \
	  --out build/mismatch/$$corner/$$draws

# Every bench that a row uses at twice the wire load (0.3 fF), against the CI run kept in
# BASE (its values.csv and logs/BENCH/CORNER/command.log) of commit BASE_COMMIT. Finished runs
# stay in build/wireload, so a rerun only does what is missing; FORCE=1 runs everything again.
CORES ?= 3
wireload: setup
	@test -n "$(BASE)" && test -n "$(BASE_COMMIT)" || \
	  { echo "usage: make wireload BASE=folder-of-a-CI-run BASE_COMMIT=its-commit"; exit 1; }
	python3 model/wireload.py --base $(BASE) --base-commit $(BASE_COMMIT) --cores $(CORES) \
	  $(if $(FORCE),--force)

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
