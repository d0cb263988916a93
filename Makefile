# tyrwake: block benches, loop benches, tests and sign-off
CORNER ?= tt
N ?= 20
JOBS ?= 1
CANCEL ?= on
PYTHON ?= python3
SEEDS ?= 8
PERIODS ?= 64

.PHONY: deps test signoff check bands loop spur model wake supply coldstart logic noise noise-check spacing balance crossings flow ring-supply power datasheet wires2x wires2x-doc

# The pinned Python packages go into the Python that runs the benches, once per clone and again
# when requirements.txt changes, so that a first `make loop` or `make check` runs on a new machine.
DEPS := build/deps.stamp

deps: $(DEPS)

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

bench-%: $(DEPS)
	$(PYTHON) -m tyrwake.block $* --corner $(CORNER)

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run signoff/tyrwake.toml

# the README's test command: unit tests, then the whole sign-off
check: test
	signoff run signoff/tyrwake.toml

# the datasheet's tables from a sign-off report folder and the recorded runs in doc/;
# REPORT names another report, and COMMIT its commit when the folder is outside a checkout
REPORT ?= build/signoff/tyrwake
datasheet:
	$(PYTHON) -m tyrwake.datasheet --report $(REPORT) $(if $(COMMIT),--commit $(COMMIT))

# loop benches
bands: $(DEPS)
	mkdir -p doc/plots
	$(PYTHON) -m tyrwake.bands --corner $(CORNER) --plot doc/plots/bands_$(CORNER).png

loop: $(DEPS)
	mkdir -p doc/plots
	$(PYTHON) -m tyrwake.loop --corner $(CORNER) --ratio $(N) --plot doc/plots/lock_$(CORNER)_n$(N).png --check-plot doc/plots/lock_$(CORNER)_n$(N)_transistors.png

spur: $(DEPS)
	$(PYTHON) -m tyrwake.spur --corner $(CORNER) --ratio $(N) --cancel $(if $(filter off,$(CANCEL)),off,both)

# supply power by block in the spur bench's lock run, canceller on; outside sign-off
power: $(DEPS)
	$(PYTHON) -m tyrwake.power --corner $(CORNER) --table doc/power.md

# the model bench prints the wake and supply figures beside the bandwidth rows
model wake supply: $(DEPS)
	$(PYTHON) -m tyrwake.model --corner $(CORNER) --n $(N)

# the model bench's fit at a corner and its cold starts from power-up alone, outside sign-off
coldstart: $(DEPS)
	$(PYTHON) -m tyrwake.coldstart --corner $(CORNER)

# random jitter estimate and its plot of phase noise by source
noise: $(DEPS)
	mkdir -p doc/plots
	$(PYTHON) -m tyrwake.noise --corner $(CORNER)
	$(PYTHON) -m tyrwake.noise_plot build/run/noise/$(CORNER)/spectra.txt doc/plots/noise_$(CORNER).png --title "phase noise at 5.0 GHz by source, $(CORNER), schematic estimate"

# the ring's kick sensitivities against a transient with seeded noise currents, outside sign-off
noise-check: $(DEPS)
	$(PYTHON) -m tyrwake.noise_check --corner $(CORNER) --seeds $(SEEDS) --periods $(PERIODS)

# phase spacing with threshold mismatch, 20 fixed seeds
spacing: $(DEPS)
	$(PYTHON) -m tyrwake.spacing --corner $(CORNER)

# static phase offset of the detector and pump with threshold mismatch, 20 fixed seeds
balance: $(DEPS)
	$(PYTHON) -m tyrwake.balance --corner $(CORNER)

# the ring's supply gain split by the parts of the rail current, outside sign-off
ring-supply: $(DEPS)
	$(PYTHON) -m tyrwake.ring_supply --corner $(CORNER)

# block benches at the crossings, outside sign-off; writes doc/crossings.md, and fails when a
# figure or a run fails. JOBS runs go at once, one core each.
crossings: $(DEPS)
	$(PYTHON) -m tyrwake.crossings --jobs $(JOBS)

# Every bench with corners at twice the wire load on each local net, then doc/wires2x.md. A
# CORNER given on the command line runs that corner alone (ss, tt or ff, or a comma list);
# without one all three run. WIRES_CPUS pins one run to each listed core, and WIRES_UNTIL (UTC
# time of day, HH:MM) keeps a run from starting when it cannot end by then. The 1x figures come
# from REPORT.
WIRES_CORNERS = $(if $(filter command line,$(origin CORNER)),$(CORNER),ss,tt,ff)
WIRES_CPUS ?= 6,7
WIRES_UNTIL ?=
REPORT ?= build/signoff/tyrwake/report.json

wires2x: $(DEPS)
	$(PYTHON) -m tyrwake.wires2x run --corner $(WIRES_CORNERS) --n $(N) --cpus $(WIRES_CPUS) $(if $(WIRES_UNTIL),--until $(WIRES_UNTIL)) --report $(REPORT)

# the documents again from the runs in build/wires2x, without running anything
wires2x-doc: $(DEPS)
	$(PYTHON) -m tyrwake.wires2x write --report $(REPORT)

# control logic: cases around the model through d_cosim, and the reset test
logic: $(DEPS)
	$(PYTHON) -m tyrwake.logic

# control logic through the stock OpenROAD flow (build/flow), then its routed layout as a picture
flow: $(DEPS)
	flow/run.sh
	mkdir -p doc/plots
	$(PYTHON_EXE) flow/plot_layout.py build/flow/results/asap7/tyrwake_ctrl/base/6_final.gds doc/plots/logic_layout.png
