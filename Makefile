PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/charter_lna.toml
SCHEMATIC_CONFIG := signoff/charter_lna_schematic.toml
CELLS := lna_amp idac5 core_mirrors bias_cgm lna_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)

MODE ?= hi
CORNER ?= tt
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
# CORNER=ss runs ss_hot and ss_cold, and CORNER=ff both ff corners
RUN_CORNERS = $(or $(filter $(CORNER),$(CORNERS)),$(if $(filter ss ff,$(CORNER)),$(filter $(CORNER)_%,$(CORNERS))))

# One signoff sim of a bench at each of the corners $(2), $(3) at a time, each
# into build/sim/BENCH_CORNER with its log beside it
define corner_runs
printf '%s\n' $(2) | xargs -P $(3) -I{} sh -c \
  'signoff sim $(CONFIG) $(1) --corner {} --samples 0 --out build/sim/$(1)_{} > build/sim/$(1)_{}.log 2>&1 \
   || { tail -5 build/sim/$(1)_{}.log; exit 1; }'
endef

# OPTIONS
# MODE and CORNER are checked before anything is built or simulated
ifneq ($(filter ac noise sp,$(MAKECMDGOALS)),)
ifeq ($(filter hi lo,$(MODE)),)
$(error MODE=$(MODE) is not a mode; use MODE=hi or MODE=lo)
endif
endif
ifneq ($(filter ac noise sp pex,$(MAKECMDGOALS)),)
ifeq ($(RUN_CORNERS),)
$(error CORNER=$(CORNER) is not a corner; use one of $(CORNERS), or ss or ff for both of a process)
endif
endif

# xschem needs a writable ~/.xschem, and several runs started in one second
# truncate hierarchical netlists unless undo is kept in memory
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

MODEL := build/model/charter_lna.osdi

.PHONY: netlists layout model iip3 ac noise sp mc pex rc compression codes dp-noise crossings pad-sweep antenna test signoff plots datasheet picture
netlists: $(NETLISTS) build/netlist/charter_lna.spice

build/xschem/lna_core.spice: xschem/lna_amp.sch xschem/idac5.sch xschem/core_mirrors.sch

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

# The whole IP's netlist, for the macro's LVS: the SPICE top level over the
# netlists of its two drawn cells
build/netlist/charter_lna.spice: netlist/charter_lna.spice build/xschem/lna_core.spice build/xschem/bias_cgm.spice
	@mkdir -p $(@D)
	cat $^ > $@

# LAYOUT
# Each drawn cell's script draws it and the cells below it, through the
# shared procedures of layout/draw.tcl. Magic writes the macro's LEF abstract
# in the same run as its GDS.
layout: build/layout/lna_core.gds build/layout/bias_cgm.gds build/layout/charter_lna.gds build/layout/charter_lna.lef

build/layout/charter_lna.lef: build/layout/charter_lna.gds
	@test -s $@

build/layout/charter_lna.gds: ABSTRACT = lef write build/layout/charter_lna.lef;

build/layout/%.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	echo 'source layout/draw.tcl; write_gds $* $@; $(ABSTRACT) quit -noprompt' | $(MAGIC) > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

# MODEL
model: $(MODEL)

$(MODEL): model/charter_lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Fits the model to the extracted core at tt, sweeps two tones through it and
# runs the transistors once at -30 dBm a tone, into doc/iip3.md and doc/im3.png
iip3: netlists layout model
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/sim/iip3_fit
	$(PYTHON) -m charter_lna.iip3 build/sim/iip3_fit/spec/model/tt build/sim/iip3 doc/iip3.md doc/im3.png --transistors -30

# BENCHES
ac noise sp: netlists layout
	@for corner in $(RUN_CORNERS); do \
	  signoff sim $(CONFIG) $@_$(MODE) --corner $$corner --samples 0 --out build/sim/$@_$(MODE)_$$corner || exit 1; \
	  if [ $@ = sp ]; then \
	    $(PYTHON) -m charter_lna.touchstone build/sim/sp_$(MODE)_$$corner/spec/sp_$(MODE)/$$corner/sp.s2p \
	      build/sim/charter_lna_$(MODE)_$$corner.s2p --mode $(MODE) --corner $$corner || exit 1; \
	  fi; \
	done

mc: netlists layout
	signoff sim $(CONFIG) noise_hi --corner tt --samples 30 --out build/sim/mc

# Every bench behind an extracted row at CORNER. signoff extracts the layout
# itself in each run, so there is no separate extraction step.
PEX_BENCHES := ac_hi ac_lo noise_hi noise_lo sp_hi sp_lo
pex: netlists layout
	@for corner in $(RUN_CORNERS); do for bench in $(PEX_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --out build/sim/pex_$${bench}_$$corner || exit 1; \
	done; done

# The sweep's tables are written to doc/code_sweep.md, failures included
codes: netlists
	signoff sim $(SCHEMATIC_CONFIG) codes --corner tt --out build/sim/codes_tt
	signoff sim $(SCHEMATIC_CONFIG) codes --corner ss_cold --out build/sim/codes_ss_cold
	{ echo "# Trim-code sweep"; echo; \
	  echo "Written by \`make codes\` from the codes bench on the schematic (benches/codes.sp)."; echo; \
	  $(PYTHON) -m charter_lna.codes tt build/sim/codes_tt/spec/codes/tt/codes.txt \
	    ss_cold build/sim/codes_ss_cold/spec/codes/ss_cold/codes.txt; } > doc/code_sweep.md

# Branch currents at the bias point and the end codes on the schematic, the
# capacitance-only extraction and the resistance-and-capacitance extraction,
# then the noise, S11 and compression benches on both extractions at tt and
# ss_hot, into doc/rc_extraction.md
RC_CORNERS := tt ss_cold ff_cold
RC_SIGNAL_BENCHES := noise_hi sp_hi sp_lo compression
RC_SIGNAL_CORNERS := tt,ss_hot
# signoff sim exits 1 whenever a row misses, as the ratio rows of the bias
# bench do, so the runs' status is ignored and each table fails on a run that
# left no figure
rc: netlists layout
	-for corner in $(RC_CORNERS); do \
	  signoff sim $(CONFIG) bias --corner $$corner --schematic --out build/sim/rc_schematic_$$corner; \
	  signoff sim $(CONFIG) bias --corner $$corner --out build/sim/rc_c_$$corner; \
	done
	signoff sim benches/rc.toml bias --out build/sim/rc_rc
	{ echo "# Resistance of the core's wiring"; echo; \
	  echo "Written by \`make rc\` from the bias command bench (charter_lna/bias.py) on lna_core's schematic and its"; \
	  echo "capacitance-only extraction through $(CONFIG), and on its resistance-and-capacitance extraction through"; \
	  echo "benches/rc.toml. bias_cgm is its schematic in the first run and its capacitance-only extraction in the"; \
	  echo "other two. Cases: hi and lo are the two modes at DM = DP = 16,"; \
	  echo "the others are high mode with one pin at an end code."; \
	  for corner in $(RC_CORNERS); do echo; echo "## $$corner"; echo; \
	    $(PYTHON) -m charter_lna.records compare command.log schematic=build/sim/rc_schematic_$$corner/spec/bias/$$corner \
	      capacitance=build/sim/rc_c_$$corner/spec/bias/$$corner rc=build/sim/rc_rc/spec/bias/$$corner || exit 1; \
	  done; } > build/sim/rc_extraction.md
	-signoff sim $(CONFIG) $(RC_SIGNAL_BENCHES) --corner $(RC_SIGNAL_CORNERS) --samples 0 -j 4 --out build/sim/rc_signal_c
	signoff sim benches/rc_signal.toml $(RC_SIGNAL_BENCHES) --corner $(RC_SIGNAL_CORNERS) --samples 0 -j 4 --out build/sim/rc_signal_rc
	{ echo; echo "# Noise, S11 and compression with the wires' resistance"; echo; \
	  echo "Written by \`make rc\` from the noise_hi, sp_hi and sp_lo benches and the compression command bench"; \
	  echo "(charter_lna/compression.py), on lna_core's capacitance-only extraction through $(CONFIG) and on its"; \
	  echo "resistance-and-capacitance extraction through benches/rc_signal.toml. bias_cgm is its capacitance-only"; \
	  echo "extraction in both. Figures are in dB and dBm."; \
	  for corner in tt ss_hot; do for bench in $(RC_SIGNAL_BENCHES); do \
	    log=$$( [ $$bench = compression ] && echo command.log || echo post.log ); \
	    echo; echo "## $$bench at $$corner"; echo; \
	    $(PYTHON) -m charter_lna.records compare $$log capacitance=build/sim/rc_signal_c/spec/$$bench/$$corner \
	      rc=build/sim/rc_signal_rc/spec/$$bench/$$corner || exit 1; \
	  done; done; } >> build/sim/rc_extraction.md
	cp build/sim/rc_extraction.md doc/rc_extraction.md

# Input P1dB in both modes at every corner, five at a time, into
# doc/compression.md
compression: netlists layout
	@mkdir -p build/sim
	$(call corner_runs,compression,$(CORNERS),5)
	$(PYTHON) -m charter_lna.compression --record \
	  $(foreach corner,$(CORNERS),$(corner)=build/sim/compression_$(corner)/spec/compression/$(corner)) > build/sim/compression.md
	cp build/sim/compression.md doc/compression.md

# The noise figure over DP codes 8 to 24 at tt and ss_hot, into doc/dp_noise.md
DP_CODES := 8,9,10,11,12,13,14,15,16,17,18,19,20,21,22,23,24
dp-noise: netlists layout
	for corner in tt ss_hot; do \
	  signoff sim $(CONFIG) noise_hi --corner $$corner --samples 0 --at dp=$(DP_CODES) --out build/sim/dp_noise_$$corner || exit 1; \
	done
	{ echo "# Noise figure over the DP code"; echo; \
	  echo "Written by \`make dp-noise\` from the noise_hi bench (benches/noise_hi.sp) through $(CONFIG), high mode, DM = 16."; \
	  $(PYTHON) -m charter_lna.records codes noise_hi dp 8 24 nf_868_db,nf_max_db \
	    tt=build/sim/dp_noise_tt ss_hot=build/sim/dp_noise_ss_hot; } > doc/dp_noise.md

# Each block's short benches once at the crossings of the ranges, into
# doc/crossings.md with every miss marked; the target fails on a miss
crossings: netlists layout
	@status=0; signoff run benches/crossings.toml || status=$$?; \
	{ echo "# Corner crossings"; echo; \
	  echo "Written by \`make crossings\` from \`signoff run benches/crossings.toml\`."; \
	  echo "The DAC row runs idac5 alone, from the schematic netlist that its deck includes."; echo; \
	  $(PYTHON) -m charter_lna.records corners build/signoff/crossings benches/crossings.toml ac_hi/tt_hot_low_supply; } > doc/crossings.md || exit 1; \
	exit $$status

# S11 in both modes at every corner over the pad's metal capacitance, into
# doc/pad_sweep.md. signoff sim exits 1 whenever a row misses, as the larger
# pads must, so its status is ignored and the table fails on any run that
# left no figure.
PAD_METAL_PF := 0.1,0.2,0.3,0.4,0.5,0.6,0.7
LOCKED_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
pad-sweep: netlists layout
	@mkdir -p build/sim
	-signoff sim $(CONFIG) sp_hi sp_lo --corner $(LOCKED_CORNERS) --samples 0 --at pad_metal_pf=$(PAD_METAL_PF) \
	  -j 3 --out build/sim/pad_sweep > build/sim/pad_sweep.log 2>&1
	{ echo "# Pad capacitance"; echo; \
	  echo "Written by \`make pad-sweep\` from the sp_hi and sp_lo benches through $(CONFIG), so lna_core and"; \
	  echo "bias_cgm are their extractions. Both benches ran at every corner with pad_metal_pf set to each of"; \
	  echo "$(PAD_METAL_PF)."; echo; \
	  echo "The pad fixture holds the radio's two ESD diodes, drawn as stripes of 100 um perimeter and 36 um2, and"; \
	  echo "the pad's metal as a MIM capacitor of pad_metal_pf picofarads at the typical MIM corner. An .ac deck"; \
	  echo "of the fixture alone, outside this target, reads 0.095 pF for the diode pair at 0.85 V at tt and"; \
	  echo "0.11 pF at ss_hot, so the default metal of 0.3 pF makes a pad of 0.39 pF at tt. Each figure below is"; \
	  echo "the worst S11 from 300 to 960 MHz in dB."; echo; \
	  $(PYTHON) -m charter_lna.records sweep build/sim/pad_sweep $(CONFIG) pad_metal_pf s11_hi,s11_lo; } > build/sim/pad_sweep.md
	cp build/sim/pad_sweep.md doc/pad_sweep.md

# A transmitter on the shared antenna with EN low, the antenna bench at every
# corner and at the crossing where the keeper's level is highest, all six at
# once, into doc/shared_antenna.md
ANTENNA_CROSSING := ff_hot_high_supply
antenna: netlists layout
	@mkdir -p build/sim
	$(call corner_runs,antenna,$(CORNERS),5) & \
	signoff sim benches/crossings.toml antenna --corner $(ANTENNA_CROSSING) --samples 0 \
	  --out build/sim/antenna_$(ANTENNA_CROSSING) > build/sim/antenna_$(ANTENNA_CROSSING).log 2>&1 \
	  || { tail -5 build/sim/antenna_$(ANTENNA_CROSSING).log; status=1; }; \
	wait $$! || status=1; exit $${status:-0}
	{ echo "# Shared antenna"; echo; \
	  echo "Written by \`make antenna\` from the antenna command bench (charter_lna/antenna.py). It ran as"; \
	  echo "\`signoff sim $(CONFIG) antenna --corner CORNER --samples 0\` at each corner, and through"; \
	  echo "benches/crossings.toml at $(ANTENNA_CROSSING) (ff, 85 C, 1.98 V), where the keeper's level and the"; \
	  echo "supply are highest. lna_core and bias_cgm are their extractions."; echo; \
	  echo "EN is low throughout. A transmitter that shares the antenna drives the antenna node at 868 MHz behind"; \
	  echo "25 ohm, the PA and the antenna in parallel, with 1 V peak for +10 dBm into the 50 ohm antenna. It"; \
	  echo "reaches RFIN and the pad fixture through the 4.7 nF board capacitor."; echo; \
	  echo "That capacitor is 0.04 ohm at 868 MHz, and its charge would take milliseconds to come to rest through"; \
	  echo "the keeper's path (1.2 ms for 4.7 nF on the 245 kohm of rfin_off_kohm at tt). Each RF run therefore"; \
	  echo "holds it as a DC source, and false position moves the source's voltage until the average current it"; \
	  echo "still gives RFIN, through RFIN's DC resistance with EN low, would move the level by less than 20 mV. A"; \
	  echo "run settles for 24 periods and reads the next 8 at a 5 ps bound. Averages are taken by the trapezoidal"; \
	  echo "rule on the simulator's own time points, which holds a DC current to nanoamperes under the port's"; \
	  echo "milliamperes of RF."; echo; \
	  echo "- rfin_off_v and idd_off_ua are RFIN's level and the supply current at the power-down operating point"; \
	  echo "  without the transmitter. The bench fails above 50 uA, which would mean a running bias. rfin_off_kohm"; \
	  echo "  is RFIN's DC resistance there, from 20 nA into RFIN either way."; \
	  echo "- rfin_shift_mv is RFIN's DC level at +10 dBm less rfin_off_v, and board_current_ua the average current"; \
	  echo "  that this level still draws from the board capacitor. rfin_unsettled_mv is that current times"; \
	  echo "  rfin_off_kohm, how far the settled level may lie. rfin_min_v and rfin_max_v bound the swing."; \
	  echo "- esd_up (RFIN to VDD) and esd_down (VSS to RFIN) are each junction's conduction current without its"; \
	  echo "  capacitance's, forward positive, so a negative figure is reverse leakage."; \
	  echo "- absorbed_mw is the average power into the antenna node from the source side, and harmonic2_dbm and"; \
	  echo "  harmonic3_dbm the power at twice and three times 868 MHz sent back into the 25 ohm source."; \
	  echo "- idd_ua is the average supply current, the pad's diode to VDD included."; \
	  echo "- The gate_drain and gate_source figures are the largest magnitude over the window and over every finger"; \
	  echo "  of M1 and M_bottom (gate at RFIN) and M_top (gate at node G). The kit models its 1.8 V devices for gate"; \
	  echo "  and drain voltages up to 1.95 V (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET)."; \
	  echo "  M_top's gate is held at VSS and its drain is VDD, so mtop_gate_drain_v holds the supply itself, which"; \
	  echo "  is 1.98 V at ff_cold and at $(ANTENNA_CROSSING)."; \
	  echo "- no_conduction_dbm is the highest of +16, +14, +12, +10, +6, +3, 0, -3, -6 and -10 dBm at which neither"; \
	  echo "  diode's forward peak exceeds 1 uA at that level's own settled DC level. The levels are tried upward"; \
	  echo "  from +10 dBm while no diode conducts, and downward otherwise. search_runs counts the RF runs."; \
	  echo "- A run that ngspice stops with a too small time step, as the kit's diode model can when RFIN's negative"; \
	  echo "  peak turns near 0.1 V below VSS, is run again 10 and then 20 mV to either side"; \
	  echo "  (doc/failure_antenna_level_search.md). search_runs counts those runs too."; echo; \
	  $(PYTHON) -m charter_lna.records compare command.log --cells \
	    $(foreach corner,$(CORNERS) $(ANTENNA_CROSSING),$(corner)=build/sim/antenna_$(corner)/spec/antenna/$(corner)); \
	} > build/sim/shared_antenna.md
	cp build/sim/shared_antenna.md doc/shared_antenna.md

# CHECKS
test: netlists layout model
	$(PYTHON) -m pytest -q

signoff: netlists layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The PNG plots in doc/ come from the last whole signoff run
plots:
	$(PYTHON) -m charter_lna.plots build/signoff/charter_lna doc

# DATASHEET
# Every row at every corner from the last run of each configuration, spliced
# into doc/datasheet.md, the plots, the model's compression and two-tone
# sweeps, and the settling bench on the extraction
# at SETTLING_CORNERS, two at a time, into doc/settling.md. The table fails
# if a run is missing or its inputs have changed since.
DATASHEET_CONFIGS := $(CONFIG) $(SCHEMATIC_CONFIG) signoff/lna_core.toml signoff/bias_cgm.toml signoff/charter_lna_macro.toml
SETTLING_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
datasheet: netlists layout iip3
	$(PYTHON) -m charter_lna.datasheet doc/datasheet.md $(DATASHEET_CONFIGS)
	$(PYTHON) -m charter_lna.plots build/signoff/charter_lna doc
	$(PYTHON) -m charter_lna.iip3 build/signoff/charter_lna/spec/model/tt --compression doc/compression.png
	@mkdir -p build/sim
	$(call corner_runs,settling,$(SETTLING_CORNERS),2)
	{ echo "# Settling"; echo; \
	  echo "Written by \`make datasheet\` from the settling bench (benches/settling.sp) through $(CONFIG), run by"; \
	  echo "\`signoff sim $(CONFIG) settling --corner CORNER --samples 0\` at each corner, DM = DP = 16."; \
	  echo "The supply ramps from 0 V in 10 us, MODE falls at 60 us and rises again at 110 us, and EN falls"; \
	  echo "at 160 us and rises again at 210 us. A state has settled once the supply current stays within 1%"; \
	  echo "of its final value and OUT's DC level within 10 mV of its own, the final values being the means"; \
	  echo "over the last tenth of the state. Times count from the end of the ramp or from the 50% point of"; \
	  echo "the MODE or EN edge. settle_ramp_us, settle_to_low_us, settle_to_high_us and settle_wake_us are"; \
	  echo "the later of the two signals. In power-down OUT is held by leakage alone and drifts for about a"; \
	  echo "millisecond, so settle_power_down_us judges the supply current alone, within 1% of the running"; \
	  echo "current. The bench steps at 20 ns,"; \
	  echo "so times below about 0.05 us only say that the signal never left its band by much. A zero after the"; \
	  echo "ramp means that both signals were already within their bands when the ramp ended."; echo; \
	  $(PYTHON) -m charter_lna.records compare post.log --cells \
	    $(foreach corner,$(SETTLING_CORNERS),$(corner)=build/sim/settling_$(corner)/spec/settling/$(corner)); } > build/sim/settling.md
	cp build/sim/settling.md doc/settling.md

# doc/layout.png, the macro from its GDS
picture: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is unset; it must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/picture.py build/layout/charter_lna.gds doc/layout.png --width 900
