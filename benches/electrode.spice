* boa_electrode electrode model
.subckt boa_electrode TIP TISSUE noisy=1

* tissue spreading resistance
rs TISSUE IFACE 10k noisy={noisy}

* double layer shunted by charge transfer
cdl IFACE TIP 1n
rct IFACE TIP 100meg noisy={noisy}

.ends boa_electrode
