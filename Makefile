# telduty

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup lock test unit signoff clean

# Python packages and the tools that the benches call
setup: $(VENV)/.done
	@for tool in ngspice openvaf iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

# Settling run at tt: lock times, duty, phase error and the lock-transient plot
lock: setup
	WHOLELOOP_RUNS=settling WHOLELOOP_PLOT=$(CURDIR)/doc/img/lock.png \
	  signoff sim signoff/telduty.toml wholeloop --corner tt

unit: setup
	python3 -m unittest discover -s tests -v

signoff: setup
	signoff lock
	signoff run signoff/telduty.toml

test: unit signoff

clean:
	rm -rf build
