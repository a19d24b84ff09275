# jinreq: second-order 4-bit switched-capacitor delta-sigma modulator IP (SKY130).
#
#   make typ       the dc bench at typical: the whole modulator on transistors, logic by d_cosim
#   make corners   the same at every corner of the specification (make -j3 corners: side by side)
#   make test      what CI runs: build everything from source, then signoff run on each
#                  configuration in signoff/ (only its last line, SIGNOFF PASS, signs off)
#   make dac-gds   draws the unit capacitor array: build/gds/dac_array.gds
#   make extract   the dc bench at typical with the extracted array
#   make crossed   each block's shortest bench at the crossed corners: doc/crossed-corners.md
#   make -j2 tone  a -3 dBFS tone on transistors at tt and ss_1v62_m40, about five hours
#   make -j2 overload   1.2 FS for 32 cycles, then the cycles until the codes follow again
#   make -j6 dc-check   the dc bench against its deck at tight tolerances, every corner, about 2.5 hours
#   make bench B=ota1 CORNER=ss_1v62_m40    one bench at one corner, while working
#   make model-sndr CORNER=ss_1v62_m40 AMP=-3dBFS   the model's SNDR at one corner, nominal devices
#   make budget     the error budget at each corner, from the model runs of the last make test
#   make datasheet  doc/datasheet.md and its plots, from the last make test
#   make times      each bench's minutes in the last make test
#   make flow       the logic through the stock OpenROAD flow, timed at slow and fast
SHELL    := bash
PYTHON_EXE ?= python3
CONFIG   := signoff/jinreq.toml
# every configuration in signoff/, the short one first
CONFIGS  := signoff/dac_array.toml $(CONFIG)
CORNERS  := tt_1v80_27 ss_1v62_m40 ff_1v98_85
CORNER   ?= tt_1v80_27
B        ?= dc
AMP      ?= -3dBFS
# the d_cosim library of the logic: build/cosim/jinreq_cosim.so
include rtl/cosim.mk

.PHONY: all build dac-gds typ extract corners bench tone overload dc-check model-sndr budget datasheet times flow test clean \
        $(addprefix corner-,$(CORNERS))

all: build

# everything made from source
build: cosim dac-gds

# redrawn on every build, so that the GDS always follows the script
dac-gds:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/dac_array.py build/gds/dac_array.gds

typ: build
	signoff sim $(CONFIG) dc --corner tt_1v80_27

extract: build
	signoff sim $(CONFIG) dc --corner tt_1v80_27 --out build/signoff/extract_dc

# one run folder a corner, so that `make -j3 corners` runs them side by side
corners: $(addprefix corner-,$(CORNERS))

$(addprefix corner-,$(CORNERS)): corner-%: build
	signoff sim $(CONFIG) dc --corner $* --out build/signoff/dc_$*

bench: build
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

# the model bench at one corner without mismatch samples, at any amplitude
model-sndr: build
	mkdir -p build/model-sndr
	MODEL_AMPLITUDE=$(AMP) signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 \
	    --out build/model-sndr/$(CORNER) > build/model-sndr/$(CORNER).log 2>&1 || { cat build/model-sndr/$(CORNER).log; exit 1; }
	@grep -oE '\b(amplitude_dbfs|sndr_db)=[-+0-9.e]+' build/model-sndr/$(CORNER).log | head -2 | sed 's/^/$(CORNER): /'

budget:
	python3 sweeps/budget.py build/signoff/jinreq

times:
	python3 sweeps/bench_times.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

# the logic's stock OpenROAD flow and its timing at the slow and fast corners, a few minutes
flow:
	signoff sim $(CONFIG) flow --corner tt_1v80_27 --out build/flow

datasheet: build
	python3 sweeps/datasheet.py build/signoff doc

# each block's shortest bench at the corners that no CI configuration visits
CROSSINGS       := ff_1v62_85 ff_1v62_m40 ss_1v62_85 ss_1v98_m40 tt_1v62_85 sf_1v62_m40 \
                   fs_1v62_m40 ss_1v62_m40_rclo ff_1v98_85_rchi
CROSSED_BENCHES := ota1 ota2 quant comp sw clkgen
CROSSED_RUNS    := $(foreach b,$(CROSSED_BENCHES),$(foreach c,$(CROSSINGS),crossed-$(b)_$(c)))

.PHONY: crossed $(CROSSED_RUNS)

# The runs go through a sub-make at -j2 whatever the caller's -j, to leave the shared cores
# to others. A failed run is kept going and shows in the document as a row of its own.
crossed:
	$(MAKE) -j2 $(CROSSED_RUNS)
	python3 sweeps/crossed.py --benches "$(CROSSED_BENCHES)" --crossings "$(CROSSINGS)"

$(CROSSED_RUNS): crossed-%:
	rm -rf build/crossed/$*
	mkdir -p build/crossed
	-signoff sim sweeps/crossed.toml $(firstword $(subst _, ,$*)) --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
	    --samples 0 --out build/crossed/$* > build/crossed/$*.log 2>&1

# long transistor runs outside CI, at typical and at the slow cold low-supply corner
LONG_CORNERS := tt_1v80_27 ss_1v62_m40
tone overload: %: $(addprefix long-%-,$(LONG_CORNERS))

long-tone-% long-overload-%: build
	signoff sim sweeps/long.toml $(word 2,$(subst -, ,$@)) --corner $* --out build/long/$(word 2,$(subst -, ,$@))_$*

# the dc bench's tolerances judged against its deck at tight tolerances, at every corner
DC_CHECK_RUNS := $(foreach c,$(CORNERS),dc-check-dc-$(c) dc-check-dc_tight-$(c))

.PHONY: $(DC_CHECK_RUNS)

dc-check: $(DC_CHECK_RUNS)
	python3 sweeps/dc_check.py $(foreach c,$(CORNERS),build/dc_check/dc_$(c)/spec/dc/$(c) build/dc_check/dc_tight_$(c)/spec/dc_tight/$(c))

dc-check-dc-%: build
	signoff sim $(CONFIG) dc --corner $* --out build/dc_check/dc_$*

dc-check-dc_tight-%: build
	signoff sim sweeps/long.toml dc_tight --corner $* --out build/dc_check/dc_tight_$*

test: build
	mkdir -p build/signoff
	echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown), $$(date -u +%Y-%m-%d)" > build/signoff/run.txt
	python3 -m pytest -q tests
	@echo "== open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || true
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
