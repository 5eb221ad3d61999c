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

* clock that stops high at 17.06 us for 3 us, then low at 23.19 us for 3 us
* Both stops start and end inside a clock phase of the same level, so every edge is the pulse's own.
vpulse pulse 0 pulse(0 1.5 0 2n 2n 123n 250n)
vrun run 0 pwl(0 1 17.06u 1 17.061u 0 20.06u 0 20.061u 1 23.19u 1 23.191u 0 26.19u 0 26.191u 1)
vstuck stuck 0 pwl(0 0 17.06u 0 17.061u 1.5 20.06u 1.5 20.061u 0)
bclock clock_source 0 v = v(run) * v(pulse) + v(stuck)
rclock clock_source ckin 50

* load with a 30 uA step at 16 us so that BELOW is set when the clock stops
cload vout 0 10p
rload vout 0 1meg
bload vout 0 i = {iload} * (1 - exp(-v(vout) / 0.05))
vstep step 0 pwl(0 0 16u 0 16.1u 1)
bstep vout 0 i = 30u * v(step) * (1 - exp(-v(vout) / 0.05))

xdut vin vout vref ckin 0 weirboost

* save the device nets and the input current
.include $ROOT/build/save/weirboost.spice
.save i(vteg)

.control
set num_threads=1
tran 10n 30u
write stall.raw
.endc
.end
