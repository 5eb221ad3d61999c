weirboost cold start and regulation

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/trim_sar_cosim.spice
.include $ROOT/spice/weirboost.spice

.include $ROOT/benches/top_circuit.spice
.include $ROOT/benches/top_saves.spice

.control
set num_threads=1
* At ss_cold with 1 uA the gaps of regulation reach 11.5 us, and the band needs three bursts after the loop starts.
tran 10n 46u
write top.raw
.endc
.end
