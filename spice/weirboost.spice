* weirboost top level

.subckt weirboost vin vout vref ckin vss
* oscillator and clock boost
xosc vin dp dn fgs fgb pg vss osc
xt1 vin dp sp vss xfmr
xt2 vin dn sn vss xfmr

* doubler chain and reservoir
xpump vin vout sp sn vss pump
xres vout vss cres
xneg sp sn neg vout vss nbias

* burst control
xctl ckin clk pg cal fire neg fgs fgb vout vss vin ctl
xpgd vout pg vss pgd

* regulation loop
xdiv vout fb vss vdiv
xcal fb inp vref cal vout vss calsw
xcmp inp vref clk t0 t1 t2 t3 t4 done below fire vout vss cmp

* calibration logic
xsar clk pg below cal done t0 t1 t2 t3 t4 trim_sar_cosim
.ends
