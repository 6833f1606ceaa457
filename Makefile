# boa-probe recording channel

SIGNOFF ?= signoff
CONFIG := signoff/channel.toml

.PHONY: sim test spikes clean

# spike train through the channel at the typical corner
sim:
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

.PHONY: layout layout-plot

# drawn core from its Magic script, into build/layout
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/boa_core.tcl </dev/null >boa_core.log 2>&1
	grep '^boa_core:' build/layout/boa_core.log
	test -s build/layout/boa_core.mag && test -s build/layout/boa_core.gds

# picture of the drawn core for doc/layout.rst
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_core.py

.PHONY: crossings

CROSSINGS := tt_1v62_0c,tt_1v62_70c,tt_1v98_0c,tt_1v98_70c,ss_1v62_70c,ss_1v98_0c,ss_1v98_70c,ff_1v62_0c,ff_1v62_70c,ff_1v98_0c,sf_1v62_0c,sf_1v62_70c,sf_1v98_0c,sf_1v98_70c,fs_1v62_0c,fs_1v62_70c,fs_1v98_0c,fs_1v98_70c,ss_1v62_0c_rclow,ff_1v62_70c_rchigh

# every bench at the corner crossings, then thd, dc and cmrr on 30 samples at the weakest ones
crossings: layout
	$(SIGNOFF) sim tests/crossings.toml ac dc cmrr thd stability function powerup supply noise --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal
	$(SIGNOFF) sim tests/crossings.toml thd dc cmrr --corner fs_1v62_0c,sf_1v62_0c,ss_1v62_0c_rclow,ff_1v62_70c,ss_1v98_70c --samples 30 --out build/crossings/mismatch
