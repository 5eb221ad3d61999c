model free_run: pump charge from the oscillator's free run

* input, 0 to vdd with a 100 ns edge behind 2 ohm
vin vin_s 0 pwl(0 0 100n {vdd})
rin vin_s vin 2

* 4 MHz clock, 0 to 1.5 V with 2 ns edges behind 50 ohm
vck ck_s 0 pulse(0 1.5 0 2n 2n 123n 250n)
rck ck_s ckin 50

* power-good held low, so the free run never stops; calibration in reset, no decision
vpg pg_s 0 0
rpg pg_s pg 10k
vcal cal_s 0 pwl(0 0 100n {vreg})
rcal cal_s cal 10k
vfire fire_s 0 0
rfire fire_s fire 10k

* load as in the whole circuit: 10 pF, 1 Mohm and a sink that falls to zero at 0 V
cload vout 0 10p
rload vout 0 1meg
bload vout 0 i = {iload} * (1 - exp(-v(vout) / 0.05))

* zero-volt source on the pump output
vpump vout vpump_out 0

xosc vin dp dn fgs fgb pg 0 osc
xt1 vin dp sp 0 xfmr
xt2 vin dn sn 0 xfmr
xpump vin vpump_out sp sn 0 pump
xres vout 0 cres
xctl ckin clk pg cal fire neg fgs fgb vout 0 vin ctl
xnbias sp sn neg vout 0 nbias

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice

.control
set num_threads=1
save v(vin) v(vout) v(dp) v(dn) v(fgs) v(fgb) i(vin) i(vpump)
* Stop once VOUT is past the highest power-good trip, because PG never rises here.
stop when v(vout) > 1.7
tran 50p 30u 0 0.25n
write free_run.raw
.endc
.end
