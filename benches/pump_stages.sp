pump_stages: doubler stage gains and reverse charge in a continuous burst

* Two copies of the oscillator, transformers, nbias and pump run side by side, one into
* VOUT held at 1.22 V (where the start from 0.25 V at ff_hot stalls) and one at 1.45 V,
* the output level at which I_on is judged. Each input stands in for the whole circuit's:
* vdd behind 2 ohm, with the oscillator's own draw through it.
* The oscillator has two footers (ports VIN DP DN FGS FGB PG VSS). A burst runs on the
* lvt burst footer with FGB at VOUT, stepped from VSS at 10 to 11 ns through 100 ohm,
* as the driver in ctl does; the native start footer has FGS on NEG, which starts
* at -0.5 V, the level that nbias holds in regulation, and is then left to nbias.
* PG is high, so the pull-up of osc is off.
* The deck takes the two-footer osc of the footer work; with the single-footer osc of this
* branch ngspice stops on the port count. measure/pump_stages.py prints the figures.

.param vlow = 1.22
.param vhigh = 1.45

* low copy
vin_a teg_a 0 pwl(0 0 5n {vdd})
rin_a teg_a vin_a 2
vfgb_a fgbs_a 0 pwl(0 0 10n 0 11n {vlow})
rfgb_a fgbs_a fgb_a 100
vpg_a pgs_a 0 {vlow}
rpg_a pgs_a pg_a 10k
vout_a outs_a 0 {vlow}
rout_a outs_a vout_a 5
cout_a vout_a 0 10p
vpump_a vout_a pout_a 0
xosc_a vin_a dp_a dn_a neg_a fgb_a pg_a 0 osc
xt1_a vin_a dp_a sp_a 0 xfmr
xt2_a vin_a dn_a sn_a 0 xfmr
xpump_a vin_a pout_a sp_a sn_a 0 pump
xnbias_a sp_a sn_a neg_a vout_a 0 nbias

* high copy, the same at 1.45 V
vin_b teg_b 0 pwl(0 0 5n {vdd})
rin_b teg_b vin_b 2
vfgb_b fgbs_b 0 pwl(0 0 10n 0 11n {vhigh})
rfgb_b fgbs_b fgb_b 100
vpg_b pgs_b 0 {vhigh}
rpg_b pgs_b pg_b 10k
vout_b outs_b 0 {vhigh}
rout_b outs_b vout_b 5
cout_b vout_b 0 10p
vpump_b vout_b pout_b 0
xosc_b vin_b dp_b dn_b neg_b fgb_b pg_b 0 osc
xt1_b vin_b dp_b sp_b 0 xfmr
xt2_b vin_b dn_b sn_b 0 xfmr
xpump_b vin_b pout_b sp_b sn_b 0 pump
xnbias_b sp_b sn_b neg_b vout_b 0 nbias

.ic v(neg_a)=-0.5 v(neg_b)=-0.5

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice

* nodes of both copies, and for each switch its channel current, bulk junction currents and threshold
.save i(vpump_a) i(vin_a) v(vin_a) v(vout_a) v(sp_a) v(sn_a) v(dp_a) v(dn_a) v(fgb_a) v(neg_a) v(xosc_a.cs)
.save v(xpump_a.v1) v(xpump_a.v2) v(xpump_a.xs1.fa) v(xpump_a.xs1.fb) v(xpump_a.xs2.fa) v(xpump_a.xs2.fb) v(xpump_a.xs3.fa) v(xpump_a.xs3.fb) v(xpump_a.xs3.ma) v(xpump_a.xs3.mb)
.save @m.xpump_a.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_a.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_a.xs1.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump_a.xs1.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xpump_a.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_a.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_a.xs1.xm3.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xpump_a.xs1.xm4.msky130_fd_pr__pfet_01v8_lvt[ibd]
.save @m.xpump_a.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_a.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_a.xs1.xm3.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xpump_a.xs1.xm4.msky130_fd_pr__pfet_01v8_lvt[ibs]
.save @m.xpump_a.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_a.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_a.xs1.xm3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xpump_a.xs1.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xpump_a.xs2.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_a.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_a.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump_a.xs2.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xpump_a.xs2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_a.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_a.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xpump_a.xs2.xm4.msky130_fd_pr__pfet_01v8_lvt[ibd]
.save @m.xpump_a.xs2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_a.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_a.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xpump_a.xs2.xm4.msky130_fd_pr__pfet_01v8_lvt[ibs]
.save @m.xpump_a.xs2.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_a.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_a.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xpump_a.xs2.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xpump_a.xs3.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_a.xs3.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_a.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump_a.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xpump_a.xs3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_a.xs3.xm2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_a.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xpump_a.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[ibd]
.save @m.xpump_a.xs3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_a.xs3.xm2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_a.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xpump_a.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[ibs]
.save @m.xpump_a.xs3.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_a.xs3.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_a.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xpump_a.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
.save i(vpump_b) i(vin_b) v(vin_b) v(vout_b) v(sp_b) v(sn_b) v(dp_b) v(dn_b) v(fgb_b) v(neg_b) v(xosc_b.cs)
.save v(xpump_b.v1) v(xpump_b.v2) v(xpump_b.xs1.fa) v(xpump_b.xs1.fb) v(xpump_b.xs2.fa) v(xpump_b.xs2.fb) v(xpump_b.xs3.fa) v(xpump_b.xs3.fb) v(xpump_b.xs3.ma) v(xpump_b.xs3.mb)
.save @m.xpump_b.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_b.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_b.xs1.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump_b.xs1.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xpump_b.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_b.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_b.xs1.xm3.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xpump_b.xs1.xm4.msky130_fd_pr__pfet_01v8_lvt[ibd]
.save @m.xpump_b.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_b.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_b.xs1.xm3.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xpump_b.xs1.xm4.msky130_fd_pr__pfet_01v8_lvt[ibs]
.save @m.xpump_b.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_b.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_b.xs1.xm3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xpump_b.xs1.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xpump_b.xs2.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_b.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_b.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump_b.xs2.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xpump_b.xs2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_b.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_b.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xpump_b.xs2.xm4.msky130_fd_pr__pfet_01v8_lvt[ibd]
.save @m.xpump_b.xs2.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_b.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_b.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xpump_b.xs2.xm4.msky130_fd_pr__pfet_01v8_lvt[ibs]
.save @m.xpump_b.xs2.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_b.xs2.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_b.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xpump_b.xs2.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]
.save @m.xpump_b.xs3.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_b.xs3.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump_b.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump_b.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xpump_b.xs3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_b.xs3.xm2.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xpump_b.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xpump_b.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[ibd]
.save @m.xpump_b.xs3.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_b.xs3.xm2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xpump_b.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[ibs] @m.xpump_b.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[ibs]
.save @m.xpump_b.xs3.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_b.xs3.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xpump_b.xs3.xm3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xpump_b.xs3.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]

.control
set num_threads=1
* The stage nodes settle within about 200 ns, and the figures are averaged over the last 400 ns.
tran 10p 800n 0 20p
write pump_stages.raw
.endc
.end
