PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := multiplier wells clamp reference monitor ota pass divider
NETLISTS := $(CELLS:%=build/xschem/%.spice)
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all netlist layout pictures blocks sim crossings montecarlo sweeps curves fades bursts test pytest signoff clean

all: netlist layout

# NETLISTS
netlist: $(NETLISTS) build/models/junctions.spice build/blocks/wells.spice build/blocks/pass.spice

# xschem exits 1 with no netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# WELL JUNCTIONS
# The kit's p-well and substrate junctions to deep n-well, with the series resistance set to zero.
# ngspice divides the kit's rs by an area in um2, which leaves about 1e-11 Ohm and quantizes
# the junction current to about 10 uA in double precision.
# The _conduction copies also have no junction capacitance. The wells leaf uses them once the
# multiplier is drawn, because the extracted multiplier already holds the well capacitance.
KIT_DIODES := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_diodes.spice

build/models/junctions.spice: $(KIT_DIODES)
	@mkdir -p $(@D)
	awk '/^\.subckt +sky130_fd_pr__model__parasitic__diode_(pw2dn|ps2dn) /{keep=1} \
	  keep && $$0 !~ /^\*/ && $$0 !~ /^[ \t]*$$/ { kept[++count] = $$0 } \
	  /^\.ends/ { keep = 0 } \
	  END { for (copy = 1; copy <= 2; copy++) { suffix = copy == 1 ? "_no_rs" : "_conduction"; \
	    for (n = 1; n <= count; n++) { line = kept[n]; \
	      gsub(/diode_(pw2dn|ps2dn)/, "&" suffix, line); gsub(/diodeint/, "diodeint" suffix, line); \
	      if (line ~ /^\+ rs = /) line = "+ rs = 0"; \
	      if (copy == 2 && line ~ /^\+ cj = /) line = "+ cj = 0"; \
	      if (copy == 2 && line ~ /^\+ cjsw = /) line = "+ cjsw = 0"; \
	      print line } } }' $< > $@
	@test $$(grep -c '^\.subckt' $@) -eq 4
	@test $$(grep -c '^+ rs = 0$$' $@) -eq 4
	@test $$(grep -c '^+ cj = 0$$' $@) -eq 2 && test $$(grep -c '^+ cjsw = 0$$' $@) -eq 2
	@test $$(grep -c '^\.subckt .*_conduction ' $@) -eq 2

# LAYOUT
# Each block's script draws it with the kit's generators in build/layout/ and writes CELL.mag and CELL.gds
# there. Every script sources layout/drawing.tcl.
DRAWN := multiplier clamp reference ota pass divider
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see $(@D)/$*.log"; exit 1; }

# LAYOUT PICTURES
# Generated PNGs for the datasheet, committed.
pictures: $(DRAWN:%=doc/layout/%.png)

doc/layout/%.png: build/layout/%.gds doc/layout/render.py
	klayout -zz -r doc/layout/render.py -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# BLOCK BENCHES
# Design aids, run by hand at the corner each deck names, with the leaves as subcircuits.
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)

blocks: $(CELLS:%=build/blocks/%.spice) build/blocks/corners.lib build/models/junctions.spice build/extracted/multiplier.spice
	@cd build/blocks && for deck in $(BLOCK_DECKS); do \
	  name=$$(basename $$deck .sp); \
	  ngspice -b ../../$$deck > $$name.log 2>&1 || { echo "$$name failed, see build/blocks/$$name.log"; exit 1; }; \
	  grep -E '^[a-z_0-9]+ += ' $$name.log | sed "s/^/$$name: /"; \
	done

build/blocks/%.spice: build/xschem/%.spice
	@mkdir -p $(@D)
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $< > $@

# The well-junction deck simulates the drawn multiplier, whose schematic is far off the match.
build/extracted/multiplier.spice: build/layout/multiplier.gds build/xschem/multiplier.spice
	signoff extract signoff/multiplier.toml multiplier
	@test -s $@

build/blocks/corners.lib: benches/blocks/corners.lib
	@mkdir -p $(@D)
	sed 's#@PDK_ROOT@#$(PDK_ROOT)#' $< > $@

# MAIN JOB
# The chain bench at one point, for example make sim CORNER=ss_cold PAV_DBM=-8 ILOAD=10e-6.
CORNER ?= tt
PAV_DBM ?= 0
ILOAD ?= 5e-6

sim: netlist layout
	signoff sim signoff/hagrect.toml chain --corner $(CORNER) --samples 0 --at pav_dbm=$(PAV_DBM) --at iload=$(ILOAD) --out build/signoff/sim

# TESTS
test: pytest signoff

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# The crossing runs its stress bisection one RF run after another on one core, so it runs beside
# the front end's configuration instead of after it. Each prints its log when both have ended.
CROSSING := signoff/crossing.toml
FRONT_END := signoff/hagrect.toml
BLOCK_CONFIGS := $(filter-out $(CROSSING) $(FRONT_END) %.limits.toml,$(CONFIGS))

signoff: netlist layout
	@for config in $(BLOCK_CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run -j $(JOBS) $$config || exit 1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s wall time"; \
	done
	@mkdir -p build/logs; start=$$(date +%s); status=0; \
	{ signoff run -j 2 $(CROSSING) > build/logs/crossing.log 2>&1; echo $$? > build/logs/crossing.status; \
	  echo "$$(( $$(date +%s) - start ))" > build/logs/crossing.seconds; } & \
	signoff run -j $(JOBS) $(FRONT_END) > build/logs/hagrect.log 2>&1 || status=1; \
	echo "$(FRONT_END): $$(( $$(date +%s) - start )) s wall time" >> build/logs/hagrect.log; \
	wait; \
	[ "$$(cat build/logs/crossing.status)" = 0 ] || status=1; \
	echo "$(CROSSING): $$(cat build/logs/crossing.seconds) s wall time" >> build/logs/crossing.log; \
	cat build/logs/crossing.log build/logs/hagrect.log; \
	exit $$status

clean:
	rm -rf build

# CROSSINGS
# Outside CI. Each block's short benches once at the crossings of the specification's ranges,
# on two cores, with every run in its own folder under build/crossings/.
crossings: netlist layout
	sh benches/crossings/run.sh

# MONTE CARLO
# Outside CI. DC output error after trim of the whole front end, 100 fixed-seed mismatch samples
# a corner on two cores. signoff gives every sample its own run folder under build/montecarlo/.
# The CSVs and the plot are written even when a sample fails, and the target then fails.
MONTECARLO_CORNERS := tt ss_cold ff_hot
MONTECARLO_SAMPLES := 100
MONTECARLO_RUNS := build/montecarlo/runs/spec/montecarlo

montecarlo: netlist layout
	@mkdir -p build/montecarlo; status=0; \
	signoff sim -j 2 benches/montecarlo/montecarlo.toml montecarlo --samples $(MONTECARLO_SAMPLES) \
	  --corner $$(echo $(MONTECARLO_CORNERS) | tr ' ' ',') --out build/montecarlo/runs > build/montecarlo/signoff.log 2>&1 || status=1; \
	tail -n 3 build/montecarlo/signoff.log; \
	PYTHONPATH=python $(PYTHON) -m hagrect.montecarlo $(MONTECARLO_RUNS) $(MONTECARLO_CORNERS) \
	  --samples $(MONTECARLO_SAMPLES) --summary doc/datasheet/montecarlo.csv \
	  --per-sample doc/datasheet/montecarlo_samples.csv || status=1; \
	$(PYTHON) doc/datasheet/plot_montecarlo.py doc/datasheet/montecarlo_samples.csv doc/datasheet/montecarlo.png || status=1; \
	exit $$status

# SWEEPS
# Outside CI. Rail, pump efficiency and output error against available power at tt and ss_cold,
# extracted and from the model, into doc/datasheet/sweeps.csv and sweeps.png. SOURCES=model reruns
# the model side alone and keeps the extracted rows of the table.
SOURCES ?= extracted,model

sweeps: netlist layout
	PYTHONPATH=python $(PYTHON) benches/sweeps/run.py --sources $(SOURCES)

# TYPICAL CURVES
# Outside CI. Start-up and wake waveforms, the clamp's current against the rail, the reference's
# noise and the output against load, each a CSV and a PNG in doc/datasheet/.
curves: netlist layout
	PYTHONPATH=python $(PYTHON) benches/curves/run.py

# FADES
# Outside CI. RF lost for 5 ms and back at +10 dBm available with a 10 uA load, the pump standing
# as its measured current against the rail, at each corner, into build/fades/fades.txt.
fades: netlist layout
	@mkdir -p build/fades; status=0; \
	signoff sim -j 3 signoff/hagrect.toml fade --corner tt,ss_cold,ff_hot --at pav_dbm=10 --at iload=10e-6 \
	  --out build/fades/runs > build/fades/fades.txt 2>&1 || status=1; \
	cat build/fades/fades.txt; exit $$status

# BURSTS
# Outside CI. The burst model's period and duty cycle against available power at tt, the burst
# bench at -16 and -14 dBm beside it, and one waveform of two bursts, into doc/datasheet/bursts.csv,
# burst_wave.csv and bursts.png.
bursts: netlist layout
	PYTHONPATH=python $(PYTHON) benches/bursts/run.py
