osc_restart: burst restart on a charged reservoir

* input, 0 to vdd with a 100 ns edge behind 2 ohm
vin vin_s 0 pwl(0 0 10n 0 110n {vdd})
rin vin_s vin 2

* 4 MHz clock, 0 to 1.5 V with 2 ns edges behind 50 ohm
vck ck_s 0 pulse(0 1.5 0 2n 2n 123n 250n)
rck ck_s ckin 50

* power-good low for a 1.2 us free run that builds NEG, then high; calibration done
vpg pg_s 0 pwl(0 0 1.2u 0 1.22u {vreg})
rpg pg_s pg 10k
vcal cal_s 0 0
rcal cal_s cal 10k

* BELOW set around every other clock for four bursts from 2 us, then held low for 20 us
vbelow below_s 0 pwl(0 0 1.95u 0 1.952u {vreg} 2.152u {vreg} 2.154u 0
+ 2.45u 0 2.452u {vreg} 2.652u {vreg} 2.654u 0
+ 2.95u 0 2.952u {vreg} 3.152u {vreg} 3.154u 0
+ 3.45u 0 3.452u {vreg} 3.652u {vreg} 3.654u 0)
rbelow below_s below 10k

* reservoir held near vreg through 50 ohm, settled before the first burst
vreg reg_s 0 pwl(0 0 500n {vreg})
rreg reg_s vout 50
cload vout 0 10p
rload vout 0 1meg

* zero-volt sources measure the pump output and the control supply
vpump vout vpump_out 0
vctl vout ctl_vout 0

xosc vin dp dn fg pg 0 osc
xt1 vin dp sp 0 xfmr
xt2 vin dn sn 0 xfmr
xpump vin vpump_out sp sn 0 pump
xres vout 0 cres
xctl ckin clk pg cal below neg fg ctl_vout 0 vin ctl
xnbias sp sn neg vout 0 nbias

* currents for the figures, and every net of a kit device for the stress
.save i(vin) i(vpump) i(vctl)
.save v(below) v(cal) v(ckin) v(clk) v(ctl_vout) v(dn) v(dp) v(fg)
.save v(neg) v(pg) v(sn) v(sp) v(vin) v(vout) v(vpump_out)
.save v(xctl.calb) v(xctl.ckb) v(xctl.d1) v(xctl.d2) v(xctl.d3) v(xctl.dly) v(xctl.dlyb)
.save v(xctl.n1) v(xctl.n2) v(xctl.n3) v(xctl.n4) v(xctl.na1) v(xctl.nb) v(xctl.nr1)
.save v(xctl.pd) v(xctl.pug) v(xctl.rc) v(xctl.rcb) v(xctl.rnl) v(xctl.rnlb) v(xctl.rp)
.save v(xctl.rpb) v(xctl.rpd) v(xctl.rpn) v(xctl.run) v(xctl.vh) v(xctl.x1)
.save v(xctl.na2) v(xctl.nv1) v(xctl.rpdb) v(xctl.vpcb)
.save v(xnbias.fa) v(xnbias.fb) v(xosc.cs) v(xosc.pgb) v(xosc.pgh) v(xosc.pm) v(xosc.pu)
.save v(xpump.v1) v(xpump.v2) v(xpump.xs1.fa) v(xpump.xs1.fb) v(xpump.xs2.fa) v(xpump.xs2.fb)
.save v(xpump.xs3.fa) v(xpump.xs3.fb) v(xpump.xs3.ma) v(xpump.xs3.mb)

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice

.control
set num_threads=1
* The 0.25 ns step limit lets the stopped interval run coarse, and the tank sets its own step while it swings.
tran 50p 24.2u 0 0.25n
write osc_restart.raw
.endc
.end
