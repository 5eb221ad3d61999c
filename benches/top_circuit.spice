* weirboost top-level testbench circuit

* thermoelectric input, 2 ohm
vteg teg 0 pwl(0 0 100n {vdd})
rteg teg vin 2

* reference and clock
vvref vref_source 0 0.6
rvref vref_source vref 1k
vclock clock_source 0 pulse(0 1.5 0 2n 2n 123n 250n)
rclock clock_source ckin 50

* load: 10 pF, 1 Mohm and a sink that falls to zero at 0 V
cload vout 0 10p
rload vout 0 1meg
bload vout 0 i = {iload} * (1 - exp(-v(vout) / 0.05))

xdut vin vout vref ckin 0 weirboost
