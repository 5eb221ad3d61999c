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

* FIRE set around every other clock for four bursts from 2 us, then held low for 20 us
vfire fire_s 0 pwl(0 0 1.95u 0 1.952u {vreg} 2.152u {vreg} 2.154u 0
+ 2.45u 0 2.452u {vreg} 2.652u {vreg} 2.654u 0
+ 2.95u 0 2.952u {vreg} 3.152u {vreg} 3.154u 0
+ 3.45u 0 3.452u {vreg} 3.652u {vreg} 3.654u 0)
rfire fire_s fire 10k

* reservoir held near vreg through 50 ohm, settled before the first burst
vreg reg_s 0 pwl(0 0 500n {vreg})
rreg reg_s vout 50
cload vout 0 10p
rload vout 0 1meg

* zero-volt sources measure the pump output and the control supply
vpump vout vpump_out 0
vctl vout ctl_vout 0

xosc vin dp dn fgs fgb pg 0 osc
xt1 vin dp sp 0 xfmr
xt2 vin dn sn 0 xfmr
xpump vin vpump_out sp sn 0 pump
xres vout 0 cres
xctl ckin clk pg cal fire neg fgs fgb ctl_vout 0 vin ctl
xnbias sp sn neg vout 0 nbias

* Copies of the burst footer M11 of osc, apart from the circuit, for its on-resistance with the gate at
* 1.40 V and 20 mV across it, and its off current with the gate at VSS and the top of the input range,
* 0.35 V, across it. measure/osc_restart.py checks that their size matches M11.
vfooter_gate footer_gate 0 1.40
vfooter_on footer_on 0 0.02
xfooter_on footer_on footer_gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=480 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vfooter_off footer_off 0 0.35
xfooter_off footer_off 0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=480 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* currents for the figures, and every net of a kit device for the stress
.save i(vin) i(vpump) i(vctl) i(vfooter_on) i(vfooter_off)
.save @m.xctl.xm70.msky130_fd_pr__pfet_01v8[id]
.save v(cal) v(ckin) v(clk) v(ctl_vout) v(dn) v(dp) v(fgb) v(fgs) v(fire)
.save v(neg) v(pg) v(sn) v(sp) v(vin) v(vout) v(vpump_out)
.save v(xctl.calb) v(xctl.ckb) v(xctl.d1) v(xctl.d2) v(xctl.d3) v(xctl.dly) v(xctl.dlyb)
.save v(xctl.fgn) v(xctl.n1) v(xctl.n2) v(xctl.n3) v(xctl.n4) v(xctl.nb) v(xctl.nq) v(xctl.nr1)
.save v(xctl.pd) v(xctl.pgb) v(xctl.pgv) v(xctl.rc) v(xctl.rcb) v(xctl.req) v(xctl.rnl) v(xctl.rp)
.save v(xctl.rpd) v(xctl.rpn) v(xctl.run) v(xctl.vh) v(xctl.x1)
.save v(xnbias.fa) v(xnbias.fb) v(xosc.cs) v(xosc.pgb) v(xosc.pgh) v(xosc.pm) v(xosc.pu)
.save v(xpump.v1) v(xpump.v2) v(xpump.xs1.fa) v(xpump.xs1.fb) v(xpump.xs2.fa) v(xpump.xs2.fb)
.save v(xpump.xs3.fa) v(xpump.xs3.fb) v(xpump.xs3.ma) v(xpump.xs3.mb)
.save v(footer_gate) v(footer_on) v(footer_off)

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice

.control
set num_threads=1
op
write osc_restart_op.raw
* The 0.25 ns step limit lets the stopped interval run coarse, and the tank sets its own step while it swings.
tran 50p 24.2u 0 0.25n
write osc_restart.raw
.endc
.end
