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
