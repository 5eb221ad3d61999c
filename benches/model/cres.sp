model cres: reservoir capacitance

vac vout 0 dc 1.5 ac 1
xres vout 0 cres

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_res_pf = -1e12*imag(i(vac))/(2*pi*1e6)
print c_res_pf
.endc
.end
