PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all lane blocks logic synth unit pending signoff test crossed typical-params channel steps zq-mismatch clean

all: test

# main job: the lane at one corner, trained on the model, figures and the eye plot
lane:
	$(PYTHON) benches/lane.py --corner $(CORNER) --dir build/lane/$(CORNER) --plot doc/eye_$(CORNER).png

blocks:
	$(PYTHON) benches/blocks.py --corner $(CORNER) --dir build/blocks/$(CORNER)

logic:
	$(PYTHON) benches/icarus.py logic

synth:
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang $(RTL); synth -top souva_top; stat" >/dev/null
	@grep -A3 "Number of cells" build/synth/yosys.log | head -4

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

# the unit tests run beside the sign-off run, which needs nothing from them
test: synth pending
	@$(MAKE) --no-print-directory -j2 unit signoff

# the channel ladder from the line's geometry, and its loss plot
channel:
	$(PYTHON) benches/channel.py --check
	$(PYTHON) benches/channel.py --measure build/channel --plot doc/channel_loss.png

steps:
	$(PYTHON) benches/steps.py --corner $(CORNER) --dir build/steps/$(CORNER)

# every block's shortest deck at the crossed corners, outside CI
crossed:
	$(PYTHON) benches/crossed.py --dir build/crossed --rst build/crossed/table.rst

# the model's committed typical parameter set, from the blocks bench
typical-params:
	$(PYTHON) benches/blocks.py --corner typical --dir build/blocks/typical --write-typical tests/cases/model_typical

# the logic's calibration on the transistor receiver at mismatch samples, fast corner, outside CI
ZQ_DIR ?= build/zq_mismatch
ZQ_SAMPLES ?= 20
ZQ_JOBS ?= 4
zq-mismatch:
	@status=0; \
	signoff sim signoff/souva.toml zq_mismatch --corner fast --samples $(ZQ_SAMPLES) -j $(ZQ_JOBS) --out $(ZQ_DIR) || status=$$?; \
	$(PYTHON) benches/zq_mismatch.py record --runs $(ZQ_DIR)/spec/zq_mismatch --samples $(ZQ_SAMPLES) --corner fast \
		--rst doc/zq_mismatch.rst || status=1; \
	exit $$status

clean:
	rm -rf build
