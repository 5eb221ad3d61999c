model cmp_delay: comparator decision delay at 5 mV overdrive

* VOUT behind its wiring, decoupled
vsup supply 0 {vreg}
rsup supply vdd 10
csup vdd 0 100p

* clock buffer output at the VOUT level
vclk clock 0 pulse(0 {vreg} 20n 2n 2n 123n 250n)
rclk clock clk 50

* reference, and FB 5 mV below it, about one clock of droop in regulation
vref reference 0 0.6
rref reference inn 1k
vfb divided 0 0.595
rfb divided fb 1k

* calibration done at code zero
vcal cal 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vdone done 0 0

xcal fb inp inn cal vdd 0 calsw
xcmp inp inn clk t0 t1 t2 t3 t4 done below fire vdd 0 cmp

* inputs of the search logic and of the burst gate in ctl
cbelow below 0 2f
cfire fire 0 10f

.control
set num_threads=1
save v(clk) v(fire)
tran 0.1n 600n

* second edge, because the first starts from the operating point
meas tran t_clk when v(clk)=0.7 rise=1 td=250n
meas tran t_fire when v(fire)=0.7 rise=1 td=250n
let t_decide_ns = 1e9*(t_fire - t_clk)
print t_decide_ns
.endc
.end
