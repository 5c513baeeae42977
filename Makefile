# jester-dq

PYTHON := build/venv/bin/python
CORNER ?= tt
RUN = build/runs

.PHONY: all venv lane check test signoff pending channel dr1 dr2 dr5 clean

all: check

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy matplotlib pytest

# Lane at one corner, printing its figures
lane: venv
	@rm -rf $(RUN)/lane/$(CORNER)
	@eval $$($(PYTHON) benches/simenv.py $(RUN)/lane/$(CORNER) $(CORNER)) && $(PYTHON) benches/lane.py

# Generated channel
channel: venv
	$(PYTHON) channel/fit.py
	git diff --exit-code channel/channel.spice

test: venv
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Build, unit tests, whole sign-off, open items
check: venv channel test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $${status:-0}

# Design-review runs at one corner
dr1: venv
	@rm -rf $(RUN)/dr1/$(CORNER)
	@eval $$($(PYTHON) benches/simenv.py $(RUN)/dr1/$(CORNER) $(CORNER)) && $(PYTHON) benches/zsweep.py

dr2: venv
	@rm -rf $(RUN)/dr2/$(CORNER)
	@eval $$($(PYTHON) benches/simenv.py $(RUN)/dr2/$(CORNER) $(CORNER)) && $(PYTHON) benches/trim_odt.py

dr5: venv
	@rm -rf $(RUN)/dr5/$(CORNER)
	@eval $$($(PYTHON) benches/simenv.py $(RUN)/dr5/$(CORNER) $(CORNER)) && $(PYTHON) benches/dlysweep.py

clean:
	rm -rf build/runs build/signoff
