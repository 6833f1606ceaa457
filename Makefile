# boa-probe recording channel

SIGNOFF ?= signoff
CONFIG := signoff/channel.toml

.PHONY: sim test spikes clean

# spike train through the channel at the typical corner, with the drawn core built first
sim: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

# project tests and the whole sign-off, as CI runs them
test:
	mkdir -p build
	sh tests/run.sh

# regenerate the spike train source
spikes:
	python3 tests/cases/spike_train.py tests/cases/spike_train.spice

clean:
	rm -rf build

.PHONY: layout layout-plot buf-devices macro-devices array-netlist

# drawn cells from their Magic scripts, into build/layout
# The leaves come first, since the channel macro reads their cells.
MAGIC := magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(foreach cell,boa_core boa_ls boa_fold boa_cs boa_servo boa_buf boa_bias boa_mux boa_drv boa_channel,$(if $(wildcard layout/$(cell).tcl),$(cell)))

layout:
	rm -rf build/layout
	mkdir -p build/layout
	for cell in $(DRAWN); do \
		(cd build/layout && $(MAGIC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1); \
		grep "^$$cell:" build/layout/$$cell.log; \
		test -s build/layout/$$cell.mag && test -s build/layout/$$cell.gds || exit 1; \
	done

# the drawn buffer against its schematic without the deep n-well junctions
buf-devices: layout
	grep -v -E '^(dpw|ddn) ' blocks/boa_buf.spice > build/boa_buf_devices.spice
	test $$(grep -c -E '^(dpw|ddn) ' blocks/boa_buf.spice) -eq 2
	$(SIGNOFF) run tests/buf_devices.toml

# the drawn macro against its schematic without the buffer's deep n-well junctions
MACRO_SCHEMATIC := top/boa_channel.spice $(foreach cell,boa_bias boa_ls boa_core boa_fold boa_cs boa_servo,blocks/$(cell).spice)

macro-devices: layout
	cat $(MACRO_SCHEMATIC) > build/boa_channel_devices.spice
	grep -v -E '^(dpw|ddn) ' blocks/boa_buf.spice >> build/boa_channel_devices.spice
	test $$(grep -c -E '^(dpw|ddn) ' blocks/boa_buf.spice) -eq 2
	$(SIGNOFF) run tests/macro_devices.toml

# pictures of the drawn core and the channel macro for doc/layout.rst
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_core.py
	$${PYTHON_EXE:-python3} layout/plot_core.py build/layout/boa_channel.gds doc/boa_channel_layout.png

.PHONY: crossings

CROSSINGS := tt_1v62_0c,tt_1v62_70c,tt_1v98_0c,tt_1v98_70c,ss_1v62_70c,ss_1v98_0c,ss_1v98_70c,ff_1v62_0c,ff_1v62_70c,ff_1v98_0c,sf_1v62_0c,sf_1v62_70c,sf_1v98_0c,sf_1v98_70c,fs_1v62_0c,fs_1v62_70c,fs_1v98_0c,fs_1v98_70c,ss_1v62_0c_rclow,ff_1v62_70c_rchigh

# every bench at the corner crossings, then thd, dc and cmrr on 30 samples at the weakest ones
crossings: layout
	$(SIGNOFF) sim tests/crossings.toml ac dc cmrr thd stability function powerup supply noise lfp --corner $(CROSSINGS) --samples 0 -j $(DATASHEET_CORES) --out build/crossings/nominal; test $$? -le 1
	$(SIGNOFF) sim tests/crossings.toml thd dc cmrr --corner fs_1v62_0c,sf_1v62_0c,ss_1v62_0c_rclow,ff_1v62_70c,ss_1v98_70c --samples 30 -j $(DATASHEET_CORES) --out build/crossings/mismatch; test $$? -le 1

.PHONY: model-test spikes-model linearity thd-points plot-linearity plot-spikes

# real-number channel model against its equations
model-test:
	sh model/test_model.sh

# one-second spike train on a field potential and an electrode offset through the model, noisy and noiseless
spikes-model:
	python3 model/run_spikes.py

# 1 kHz amplitude sweep of the model up to 1 % THD
linearity:
	python3 model/run_linearity.py

# transistor THD at five amplitudes, for the linearity plot
# The larger amplitudes miss the THD row, so signoff sim exits 1 there;
# thd_points.py then requires all ten points.
thd-points: layout
	$(SIGNOFF) sim $(CONFIG) thd --corner tt,ss_1v62_0c --at amp=50u,125u,250u,500u,1m --samples 0 --out build/model/thd_points; test $$? -le 1
	python3 model/thd_points.py build/model/thd_points/spec/values.csv build/model/thd_transistor.csv 10

plot-linearity: linearity thd-points
	python3 model/plot_linearity.py

plot-spikes: spikes-model
	python3 model/plot_spikes.py

.PHONY: datasheet-figures plots offset-range servo-linearity options-check dc-spread

DATASHEET := build/datasheet
DATASHEET_CONFIG := tests/curves.toml
DATASHEET_CORNERS := tt,ss_1v62_0c,ff_1v98_70c
DATASHEET_CORES ?= 3

# electrode DC offsets, -20 to 20 mV in 1 mV steps: 41 ac runs a corner
DATASHEET_OFFSETS = $(shell python3 -c "print(','.join('%.3f' % (step / 1000) for step in range(-20, 21)))")

# datasheet figures at the three corners, outside CI
# NEF = irn * sqrt(2 * I_total / (pi * U_T * 4 k T * BW)), in benches/curves/datasheet_figures.py
# The offset sweep runs past the channel's range, where the ac bench prints nothing and
# signoff sim exits 1, so exit 1 passes there; datasheet_figures.py then accepts a run
# only with its figures or with the bench's own failed operating point line.
datasheet-figures: layout
	rm -f $(DATASHEET)/figures.txt
	$(SIGNOFF) sim $(DATASHEET_CONFIG) psrr overload gain_curve noise_curve supply --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_CORES) --out $(DATASHEET)/benches
	$(SIGNOFF) sim $(DATASHEET_CONFIG) ac --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_CORES) --at offset=$(DATASHEET_OFFSETS) --out $(DATASHEET)/offset; test $$? -le 1
	python3 benches/curves/datasheet_figures.py $(DATASHEET)/benches $(DATASHEET)/offset $(DATASHEET)/figures.txt $(DATASHEET_CORNERS)

# electrode offsets held over 30 samples at the slow, cold corner
OFFSETS := -12m,-8m,8m,12m

offset-range: layout
	$(SIGNOFF) sim $(CONFIG) ac dc thd --corner ss_1v62_0c --samples 30 --at offset=$(OFFSETS) -j $(DATASHEET_CORES) --out $(DATASHEET)/offset_range; test $$? -le 1

# output DC and the trim's range over many mismatch samples at the fast, hot corner at high supply
# signoff sim prints the worst sample of the out_dc row and how many samples
# leave the trim at its end (trim_range); a missed row exits 1, which passes here.
DC_SAMPLES ?= 1000

dc-spread: layout
	$(SIGNOFF) sim $(CONFIG) dc --corner ff_1v98_70c --samples $(DC_SAMPLES) -j $(DATASHEET_CORES) --out $(DATASHEET)/dc_spread; test $$? -le 1

# both servo transconductors alone against the drive amplitude
servo-linearity: layout
	$(SIGNOFF) sim $(DATASHEET_CONFIG) servo --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_CORES) --out $(DATASHEET)/servo

# ac and dc at ff_1v98_70c, with the simulator's options and ten times tighter
options-check: layout
	sed 's/gmin=1e-15 abstol=1e-15/gmin=1e-16 abstol=1e-16/' $(CONFIG) > build/tight_options.toml
	grep -q 'gmin=1e-16 abstol=1e-16' build/tight_options.toml
	$(SIGNOFF) sim $(CONFIG) ac dc --corner ff_1v98_70c --samples 30 -j $(DATASHEET_CORES) --out $(DATASHEET)/options_normal
	$(SIGNOFF) sim build/tight_options.toml ac dc --corner ff_1v98_70c --samples 30 -j $(DATASHEET_CORES) --out $(DATASHEET)/options_tight

# gain and noise curves drawn into doc/
plots: layout
	$(SIGNOFF) sim $(DATASHEET_CONFIG) gain_curve noise_curve --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_CORES) --out $(DATASHEET)/curves
	python3 doc/plots/plot_gain.py $(DATASHEET)/curves doc/plot_gain.png
	python3 doc/plots/plot_noise.py $(DATASHEET)/curves doc/plot_noise.png

.PHONY: seq-test flow array-model

# sequencer's reset test and its bench around four channel models, each with no failure
seq-test:
	mkdir -p build/rtl
	for bench in reset array; do \
		sh rtl/run_bench.sh $$bench > build/rtl/run_$$bench.log 2>&1; status=$$?; \
		cat build/rtl/run_$$bench.log; \
		test $$status -eq 0 && grep -qx 'failures = 0' build/rtl/run_$$bench.log || exit 1; \
	done

# the sequencer's gate netlist for the array's benches, in a folder of its own
# so that a flow run during a sign-off cannot rewrite it under a running bench
array-netlist: flow
	mkdir -p build/array
	cp build/boa_seq.spice build/array/boa_seq.spice

# sequencer through the stock OpenROAD flow into build/flow, its figures, and its gate netlist in build/boa_seq.spice
flow:
	sh flow/run_flow.sh

# four channel models and the sequencer on a one-second record of four spike trains, and a 1 kHz record
array-model:
	python3 model/run_array.py
