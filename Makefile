PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all lane unit pending signoff test clean

all: test

# main job: the lane at one corner, figures and the eye plot
lane:
	$(PYTHON) benches/lane.py --corner $(CORNER) --dir build/lane/$(CORNER) --plot doc/eye_$(CORNER).png

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

test: unit pending signoff

clean:
	rm -rf build
