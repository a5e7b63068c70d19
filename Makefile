PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps response gmid gds unit signoff test clean

all: response

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

response: deps
	$(PYTHON) -m hoyladder.response --corner tt

gmid: deps
	$(PYTHON) -m hoyladder.gmid

gds: deps
	$(PYTHON) layout/integ2.py build/gds/integ2.gds

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
