v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filtered supply for clocked blocks} -400 -400 0 0 0.4 0.4 {}
T {R1 res_high_po_0p69 L=2u: 1.37 kohm. The clocked block draws up to 3.3 uA on average (the footer gate charge of 7.9 pC a burst through the VH diode of ctl, and the clock edges), so VFIL sits at most 5 mV below VOUT.} -100 -400 0 0 0.2 0.2 {}
T {C1 to C5 cap_mim_m3_1 50u x 50u: 25 pF. The edge charge is taken from here, so VOUT sees it spread over RC = 35 ns instead of a step, which no longer rings the secondaries (about 700 MHz) after every clock edge. An edge of the comparator dips VFIL by about 2 mV.} -100 -340 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -200 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l8 lab=VFIL}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -200 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -230 0 0 {name=l10 lab=VFIL}
C {devices/lab_pin.sym} 140 -170 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -200 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l12 lab=VFIL}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l13 lab=VSS}
