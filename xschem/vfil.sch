v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filtered supply for clocked blocks} -400 -400 0 0 0.4 0.4 {}
T {R1 res_high_po_0p69 L=2u: 1.37 kohm. ctl draws 3 to 8 uA on average, mostly the footer gate charge of 6 to 10 pC a burst through its VH diode, so its VFIL sits 4 mV (tt) to 11 mV (ff_hot) below VOUT. cmp draws about 1.3 uA and sits 2 mV below.} -100 -400 0 0 0.2 0.2 {}
T {C1 and C2 cap_mim_m3_1 50u x 50u: 10 pF. The clock edge charge is taken from here, and VOUT sees it spread over RC = 14 ns instead of as a step, which rang the secondaries at about 700 MHz after every edge. An edge dips VFIL by about 9 mV under cmp and 4 mV under ctl. More capacitance slows the cold start, because VOUT charges it too.} -100 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=VFIL}
C {devices/iopin.sym} -400 -280 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -200 0 0 {name=R1 L=2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 lab=VFIL}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -200 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l4 lab=VFIL}
C {devices/lab_pin.sym} -100 -170 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 -200 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l6 lab=VFIL}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l7 lab=VSS}
