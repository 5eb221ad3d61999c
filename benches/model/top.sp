model top: cold start on transistors for the model's time to regulation

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/trim_sar_cosim.spice
.include $ROOT/spice/weirboost.spice

.include $ROOT/benches/top_circuit.spice

.save v(vin) v(vout) v(xdut.pg) v(xdut.cal) v(xdut.done) i(vteg)

.control
set num_threads=1
* Regulation comes by 12 us at every corner, and the record must hold several bursts after it.
tran 10n 16u
write model_top.raw
.endc
.end
