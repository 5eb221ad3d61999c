weirboost cold start from a low input

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/trim_sar_cosim.spice
.include $ROOT/spice/weirboost.spice

.include $ROOT/benches/top_circuit.spice
.include $ROOT/benches/top_saves.spice

.control
set num_threads=1
* Regulation is due by 15 us, and at 5 uA the loop bursts every 1 to 2 us, so 24 us holds several bursts after it.
tran 10n 24u
write top.raw
.endc
.end
