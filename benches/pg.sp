weirboost pg: power-good detector on slow and fast VOUT ramps

* supply: slow ramp up with a hold at 1.5 V, slow ramp down, then a 1.1 V/us ramp
vsup vs 0 pwl 0 0 88.235u 1.5 98.235u 1.5 110u 1.7 210u 0 220u 0.7 225u 0.7 225.909u 1.7 226.5u 1.7
rsup vs vout 100
cdec vout 0 100p

xdut vout_pgd pg 0 pgd
vprobe vout vout_pgd 0

* load: PG as the whole circuit has it, on osc, ctl and the logic's bridge
* The tank has no transformers here, so DP and DN sit on the tank capacitors alone and no
* footer can draw current. ctl holds CAL high and FIRE low, as in the trim search.
vteg teg 0 {vdd}
rteg teg vin 2
vneg neg_s 0 -0.3
rneg neg_s neg 100k
cneg neg 0 100p
vcal cal_s 0 1.7
rcal cal_s cal 10k
vfire fire_s 0 0
rfire fire_s fire 10k
vck ck_s 0 0
rck ck_s ckin 50
xosc vin dp dn fgs fgb pg 0 osc
xctl ckin clk pg cal fire neg fgs fgb vout 0 vin ctl
cwire pg 0 5f
abridge [pg] [pg_d] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.5

.control
set num_threads=1
save v(vout) v(pg) i(vprobe)
tran 10n 226.5u

* trips on the slow ramp
meas tran t_up when v(pg)=0.5 rise=1
meas tran v_up find v(vout) at=t_up
meas tran t_dn when v(pg)=0.5 fall=1
meas tran v_dn find v(vout) at=t_dn

* highest PG below the rising trip
let v_lim = v_up - 0.05
meas tran t_lim when v(vout)=$&v_lim rise=1
meas tran pg_peak max v(pg) from=0 to=$&t_lim

* static current at the end of the 1.5 V hold
meas tran i_hold find i(vprobe) at=98u

* delay on the fast ramp
meas tran t_cross when v(vout)=$&v_up rise=1 td=225u
meas tran t_pg when v(pg)=0.5 rise=1 td=225u

let trip_up_v = v_up
let trip_down_v = v_dn
let hyst_mv = 1000*(v_up - v_dn)
let false_high_v = pg_peak
let delay_ns = 1e9*(t_pg - t_cross)
let i_static_ua = 1e6*i_hold
print trip_up_v trip_down_v hyst_mv false_high_v delay_ns i_static_ua
.endc
.end
