# watcg build and check targets

SIGNOFF ?= signoff
NGSPICE ?= ngspice
TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
BAND ?= 0.3:1.0G
BENCHES = ac noise iip3 function wake off startup stab range devices
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN = lna_core lna_bias
GDS = $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)

band_start = $(word 1,$(subst :, ,$(BAND)))
band_stop = $(word 2,$(subst :, ,$(BAND)))

.PHONY: typ corners crossings check test gds layout post model datasheet clean

# Whole LNA at typical over BAND, for example make typ BAND=0.3:1.0G.
# A start frequency without a unit takes the unit of the stop frequency.
typ:
	@mkdir -p build/typ
	@printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' 'set ng_nomodcheck' > build/typ/.spiceinit
	@stop='$(band_stop)'; start='$(band_start)'; unit=$${stop##*[0-9.]}; \
	  case "$$start" in *[a-zA-Z]) ;; *) start=$$start$$unit ;; esac; \
	  { echo '* typical corner'; \
	    echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt'; \
	    echo '.temp 27'; echo '.param vdd=1.8'; \
	    for file in $(wildcard circuits/*.spice) benches/fixture.spice; do echo ".include $(CURDIR)/$$file"; done; \
	  } > build/typ/header.spice; \
	  sed -e "s/FSTART/$$start/g" -e "s/FSTOP/$$stop/g" benches/typ.sp > build/typ/typ.sp
	cd build/typ && $(NGSPICE) -b typ.sp > typ.log 2>&1 || { tail typ.log; exit 1; }
	@! grep -iE 'error|failed' build/typ/typ.log
	@grep -E '^[a-z0-9_]+ += ' build/typ/typ.log

# Every bench at every corner, both blocks extracted
corners: $(GDS)
	@for bench in $(BENCHES); do $(SIGNOFF) sim signoff/lna.toml $$bench || exit 1; done

# The same benches at the locked corners and the four crossings that they
# leave out, outside CI. No --corner here, because it would also judge the
# rows stated at one corner (power at tt, disabled current at ff_hot) at
# every crossing.
crossings: $(GDS)
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --samples 0 \
	    --out build/signoff/crossings.$$bench || exit 1; done

test:
	$(TCLSH) tests/all.tcl

check: test $(GDS)
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; \
	  $(TCLSH) benches/runtimes.tcl build/signoff/$$(basename $$config .toml) || exit 1; done
	$(TCLSH) doc/datasheet.tcl --check build/signoff/lna
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

# Every drawn cell's GDS, each drawn from an empty folder of its own, so that a
# fault's rebuild of one cell leaves the others in place
gds: $(GDS)

# Every drawn cell drawn afresh, its picture renewed, then DRC, LVS,
# extraction and the cell's own row
layout:
	$(MAKE) -B gds
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/picture.py build/layout/$$cell/$$cell.gds \
	    $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/$$cell.png || exit 1; done
	@for cell in $(DRAWN); do $(SIGNOFF) run signoff/$$cell.toml || exit 1; done

define draw
build/layout/$(1)/$(1).gds: layout/$(1).tcl layout/draw.tcl
	rm -rf build/layout/$(1)
	mkdir -p build/layout/$(1)
	cd build/layout/$(1) && $$(MAGIC) -dnull -noconsole \
	  -rcfile $$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $$(CURDIR)/layout/$(1).tcl > magic.log 2>&1 || { tail magic.log; exit 1; }
	@test -s $$@ || { tail build/layout/$(1)/magic.log; exit 1; }
	@! grep '^DRC ' build/layout/$(1)/magic.log
endef
$(foreach cell,$(DRAWN),$(eval $(call draw,$(cell))))

# Both blocks extracted at every corner: gain, S11 and noise figure
post: $(GDS)
	$(SIGNOFF) sim signoff/lna.toml ac --samples 0 -j 2
	$(SIGNOFF) sim signoff/lna.toml noise --samples 0 -j 2

# Model parameters and gain error at every corner, the model's own testbench at
# each corner's parameters, then the linearity sweeps on transistors at tt, one
# for each gain range, and the model over the high range's sweep. Results go to
# doc/records/, failures too. The low range's output power over the available
# power first rises near -10 dBm and falls 1 dB only near +1 dBm (tt, schematic),
# so its sweep runs to +4 dBm with 1 dB steps from -2 dBm, in a run folder of
# its own.
SWEEP_LEVELS = -60,-55,-50,-45,-40,-35,-30,-25,-20,-17,-15,-14,-13,-12,-11,-10
SWEEP_LOW_LEVELS = -60,-50,-40,-35,-30,-25,-20,-15,-10,-6,-4,-2,-1,0,1,2,3,4
MODEL_RUNS = build/signoff/lna.sim.model/spec/model
SWEEP_RUNS = build/signoff/lna.sim.sweep/spec/sweep
SWEEP_LOW_OUT = build/signoff/lna.sim.sweep_low
SWEEP_LOW_RUNS = $(SWEEP_LOW_OUT)/spec/sweep

model: $(GDS)
	$(SIGNOFF) sim signoff/lna.toml model --samples 0 -j 5
	$(TCLSH) model/check.tcl $(MODEL_RUNS) build/model/check doc/records/model_check.md
	{ echo "Printed by signoff sim signoff/lna.toml sweep --corner tt --samples 0 -j 6\
	  --at level_dbm=$(SWEEP_LEVELS) --at tones=1,2 (make model)."; echo; \
	  $(SIGNOFF) sim signoff/lna.toml sweep --corner tt --samples 0 -j 6 \
	  --at level_dbm=$(SWEEP_LEVELS) --at tones=1,2; } > doc/records/sweep.log
	{ echo "Printed by signoff sim signoff/lna.toml sweep --corner tt --samples 0 -j 6\
	  --out $(SWEEP_LOW_OUT) --at level_dbm=$(SWEEP_LOW_LEVELS) --at tones=1,2 --at low_range=1\
	  (make model)."; echo; \
	  $(SIGNOFF) sim signoff/lna.toml sweep --corner tt --samples 0 -j 6 --out $(SWEEP_LOW_OUT) \
	  --at level_dbm=$(SWEEP_LOW_LEVELS) --at tones=1,2 --at low_range=1; } > doc/records/sweep_low.log
	$(TCLSH) model/records.tcl $(SWEEP_RUNS) doc/records -40 -12
	$(TCLSH) model/records.tcl --range low $(SWEEP_LOW_RUNS) doc/records -40 0
	$(TCLSH) model/sweep_model.tcl $(SWEEP_RUNS) $(MODEL_RUNS)/tt/command.log doc/records build/model/sweep

# Datasheet from the last signoff run of signoff/lna.toml (make check) and the
# committed records, with the ratios record and the plots renewed
datasheet:
	$(SIGNOFF) sim signoff/lna.toml ratios --schematic --samples 0 -j 2
	$(TCLSH) doc/datasheet.tcl --ratios build/signoff/lna.sim.ratios build/signoff/lna

clean:
	rm -rf build
