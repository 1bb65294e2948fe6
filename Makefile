PYTHON ?= python3
CORNER ?= typical
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all lane lane-half blocks logic synth flow logic-paths interface-scan unit pending layout layout-png extract signoff test crossed typical-params channel steps zq-mismatch bathtub clean

all: test

# main job: the lane at one corner, trained on the model, figures and the eye plot; the lane
# deck runs as SEGMENTS runs side by side, each with its own reset, wake and preamble
SEGMENTS ?= 4
lane: extract
	$(PYTHON) benches/lane.py --corner $(CORNER) --dir build/lane/$(CORNER) --segments $(SEGMENTS) \
		--plot doc/eye_$(CORNER).png

lane-half: extract
	$(PYTHON) benches/lane.py --speed half --corner $(CORNER) --dir build/lane_half/$(CORNER) \
		--segments $(SEGMENTS) --plot doc/eye_half_$(CORNER).png

# the characterisation, training and block figures alone
blocks: extract
	$(PYTHON) benches/blocks.py --corner $(CORNER) --dir build/blocks/$(CORNER)

logic:
	$(PYTHON) benches/icarus.py logic

synth:
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang $(RTL); synth -top souva_top; stat" >/dev/null
	@grep -E "^ +[0-9]+ +cells$$" build/synth/yosys.log | tail -1

# the logic through the kit's stock OpenROAD flow to a routed design, and its figures
flow:
	$(PYTHON) flow/flow.py --work build/flow

logic-paths:
	$(PYTHON) flow/paths.py --work build/flow --out benches/logic_paths.spice

# the window around the word-clock edge in which the logic's outputs may change, found on
# transistors at each corner; make -j3 runs the corners side by side
interface-scan: $(addprefix interface-scan-,typical slow fast)

interface-scan-%: extract
	$(PYTHON) benches/interface.py --scan --corner $* --dir build/interface_scan/$*

unit: extract
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the drawn receiver front end, rebuilt every time since the sign-off runs read it
layout:
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/rxfe.py -rd out=build/layout/rxfe.gds

layout-png:
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/rxfe.py -rd out=build/layout/rxfe.gds -rd png=doc/rxfe_layout.png

# the drawn blocks' netlists for benches run by hand and for the unit tests
extract: layout
	signoff extract signoff/souva.toml rxfe

signoff: layout
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

# the unit tests run beside the sign-off run, which needs nothing from them
test: synth pending
	@$(MAKE) --no-print-directory -j2 unit signoff

# the channel ladder from the line's geometry, and its loss plot
channel:
	$(PYTHON) benches/channel.py --check
	$(PYTHON) benches/channel.py --measure build/channel --plot doc/channel_loss.png

steps: extract
	$(PYTHON) benches/steps.py --corner $(CORNER) --dir build/steps/$(CORNER)

# every block's shortest deck at the crossed corners, outside CI
crossed: extract
	$(PYTHON) benches/crossed.py --dir build/crossed --rst build/crossed/table.rst

# the model's committed typical parameter set, from the characterisation at typical
typical-params: extract
	$(PYTHON) benches/blocks.py --corner typical --dir build/blocks/typical --write-typical tests/cases/model_typical

# the model's bathtub at the committed typical parameters and their trained VREF code
bathtub:
	$(PYTHON) budget/bathtub.py --params tests/cases/model_typical --vref-code 7 --plot doc/bathtub_typical.png

# the logic's calibration on the transistor receiver at mismatch samples, fast corner, outside CI
ZQ_DIR ?= build/zq_mismatch
ZQ_SAMPLES ?= 20
ZQ_JOBS ?= 4
zq-mismatch: layout
	@status=0; \
	signoff sim signoff/souva.toml zq_mismatch --corner fast --samples $(ZQ_SAMPLES) -j $(ZQ_JOBS) --out $(ZQ_DIR) || status=$$?; \
	$(PYTHON) benches/zq_mismatch.py record --runs $(ZQ_DIR)/spec/zq_mismatch --samples $(ZQ_SAMPLES) --corner fast \
		--rst doc/zq_mismatch.rst || status=1; \
	exit $$status

clean:
	rm -rf build
