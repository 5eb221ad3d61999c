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

* clock that stops high at the first burst after 17 us for 3 us, then low at 23.19 us for 3 us
* The high stop is armed by FIRE, so a burst has always just started when the clock stops. The low stop
* starts and ends inside a low phase, so its edges are the pulse's own.
vpulse pulse 0 pulse(0 1.5 0 2n 2n 123n 250n)
barm 0 armed i = (time > 17u && v(xdut.fire) > 0.75 && v(armed) < 1) ? 1m : 0
carm armed 0 1p
rarm armed 0 1e12
btimer 0 timer i = (v(armed) > 0.5 && v(timer) < 1.2) ? 1p / 3u : 0
ctimer timer 0 1p
rtimer timer 0 1e12
bstuck stuck 0 v = (v(armed) > 0.5 && v(timer) < 1) ? 1.5 : 0
vlow low 0 pwl(0 0 23.19u 0 23.191u 1 26.19u 1 26.191u 0)
bclock clock_source 0 v = (1 - v(low)) * (v(stuck) > 0.75 ? 1.5 : v(pulse))
rclock clock_source ckin 50

* load with a 30 uA step at 16 us, so that bursts follow soon after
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
