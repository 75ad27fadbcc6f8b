# ============================================================================
# Makefile : install, build every view, test
# ============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON ?= python3
BUILD  ?= build

.PHONY: all install views test signoff clean

all: install views

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

views:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m blocksizer build --out $(BUILD)

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/adc.toml

clean:
	rm -rf $(BUILD)
