osc_start: oscillator start from the input step

* input, 0 to vdd with a 100 ns edge behind 2 ohm
vin vin_s 0 pwl(0 0 10n 0 110n {vdd})
rin vin_s vin 2

* power-good held low, so the pull-up sets FGS
vpg pg_s 0 0
rpg pg_s pg 10k

* burst footer held off, as it is until VOUT can drive it
vfgb fgb 0 0

xosc vin dp dn fgs fgb pg 0 osc
xt1 vin dp sp 0 xfmr
xt2 vin dn sn 0 xfmr
xpump vin vout sp sn 0 pump
xres vout 0 cres

* output load: 10 pF, 1 Mohm and a clamp to vreg that stands in for regulation
cload vout 0 10p
rload vout 0 1meg
vclamp clamp 0 {vreg}
dclamp vout clamp dclamp
.model dclamp d(is=1e-9 n=0.05 rs=50)

.include $ROOT/spice/xfmr.spice
.include $ROOT/spice/pump.spice

.control
set num_threads=1
save v(dp) v(vout) v(fgs)
tran 50p 3u 0 50p
write osc_start.raw v(dp) v(vout) v(fgs)
meas tran vout_end_v find v(vout) at=2.99u
print vout_end_v
.endc
.end
