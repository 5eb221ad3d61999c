* weirboost top level

.subckt weirboost vin vout vref ckin vss
* oscillator and clock boost
xosc vin dp dn fgs fgb pg vss osc
xt1 vin dp sp vss xfmr
xt2 vin dn sn vss xfmr

* doubler chain and reservoir
xpump vin vout sp sn vss pump
xres vout vss cres
xneg sp sn neg vout_nbias vss nbias

* burst control
xctl ckin clk pg cal fire neg fgs fgb vout_ctl vss vin ctl
xpgd vout_pgd pg vss pgd

* regulation loop
xdiv vout_vdiv fb vss vdiv
xcal fb inp vref cal vout_calsw vss calsw
xcmp inp vref clk t0 t1 t2 t3 t4 done below fire vout_cmp vss cmp

* VOUT current probes
vprobe_cmp vout vout_cmp 0
vprobe_ctl vout vout_ctl 0
vprobe_pgd vout vout_pgd 0
vprobe_vdiv vout vout_vdiv 0
vprobe_calsw vout vout_calsw 0
vprobe_nbias vout vout_nbias 0

* calibration logic
xsar clk pg below cal done t0 t1 t2 t3 t4 trim_sar_cosim
.ends
