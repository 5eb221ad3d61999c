* weirboost top level

.subckt weirboost vin vout vref ckin vss
* oscillator and clock boost
xosc vin dp dn fg pg vss osc
xt1 vin dp sp vss xfmr
xt2 vin dn sn vss xfmr

* doubler chain and reservoir
xpump vin vout sp sn vss pump
xres vout vss cres
xneg sp sn neg vout vss nbias

* burst control
xctl ckin clk pg cal fire neg fg vdd_ctl vss vin ctl
xpgd vout pg vss pgd

* regulation loop
xdiv vout fb vss vdiv
xcal fb inp vref cal vout vss calsw
xcmp inp vref clk t0 t1 t2 t3 t4 done below fire vdd_cmp vss cmp

* filtered supplies of the clocked blocks
* Keep the clock edge charge of ctl and cmp off VOUT, whose steps ring the secondaries
* through the pump. Each block gets its own filter, so the footer gate charge that ctl
* draws at a burst start never dips the comparator supply.
xfilctl vout vdd_ctl vss vfil
xfilcmp vout vdd_cmp vss vfil

* calibration logic
xsar clk pg below cal done t0 t1 t2 t3 t4 trim_sar_cosim
.ends
