weirboost stalled clock

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/trim_sar_cosim.spice
.include $ROOT/spice/weirboost.spice

* thermoelectric input, 2 ohm
vteg teg 0 pwl(0 0 100n {vdd})
rteg teg vin 2

* reference
vvref vref_source 0 0.6
rvref vref_source vref 1k

* clock that stops high at 25.06 us for 3 us, then low at 31.19 us for 3 us
* Both stops start and end inside a clock phase of the same level, so every edge is the pulse's own.
vpulse pulse 0 pulse(0 1.5 0 2n 2n 123n 250n)
vrun run 0 pwl(0 1 25.06u 1 25.061u 0 28.06u 0 28.061u 1 31.19u 1 31.191u 0 34.19u 0 34.191u 1)
vstuck stuck 0 pwl(0 0 25.06u 0 25.061u 1.5 28.06u 1.5 28.061u 0)
bclock clock_source 0 v = v(run) * v(pulse) + v(stuck)
rclock clock_source ckin 50

* load with a 30 uA step at 24 us so that BELOW is set when the clock stops
cload vout 0 10p
rload vout 0 1meg
bload vout 0 i = {iload} * (1 - exp(-v(vout) / 0.05))
vstep step 0 pwl(0 0 24u 0 24.1u 1)
bstep vout 0 i = 30u * v(step) * (1 - exp(-v(vout) / 0.05))

xdut vin vout vref ckin 0 weirboost

* save the device nets and the input current
.include $ROOT/build/save/weirboost.spice
.save i(vteg)

.control
set num_threads=1
tran 10n 38u
write stall.raw
.endc
.end
