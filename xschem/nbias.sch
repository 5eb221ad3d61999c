v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Negative bias pump} -400 -560 0 0 0.4 0.4 {}
T {C1, C2 13u x 13u, 0.34 pF: cross-coupled stage driven by both secondaries, so NEG runs towards -2 x the secondary amplitude. NEG now carries only the start footer's gate, once at the stop, and the leakage of the FGS shifter in ctl, so these only refill the store over the gaps. At 16u x 16u they loaded the secondaries, and I_on at ss_cold from 0.25 V with VOUT at 1.45 V was 148.7 uA against 151.6 uA now. At 10u x 10u NEG reached only -0.18 V after the free run and four bursts of osc_restart there} -100 -560 0 0 0.2 0.2 {}
T {M1, M2 W=10u L=0.15u nf=2: lvt switches from the flying nodes to NEG, bodies on NEG in a deep n-well} -100 -250 0 0 0.2 0.2 {}
T {M3, M4 W=40u L=0.5u nf=8: lvt switches to VSS. A regular PMOS gave 5 uA/um at this gate drive and the flying nodes never reached VSS; L=0.5u keeps the stopped leakage from VSS into NEG near 1 nA at ff_hot} 300 -250 0 0 0.2 0.2 {}
T {D1 to D4, 8 um2 each: n+ to substrate junctions that bound NEG near -0.6 V right after a burst, so VH - NEG stays under 1.8 V. Their current then sets how far NEG rises over a 20 us gap, to -0.34 V at ff_hot, where the footer still passes only about 1 uA. With half the area NEG reached -0.69 V in the stalled-clock run and M33 of ctl saw 1.95 V} -400 40 0 0 0.2 0.2 {}
T {C3 to C12, 10 x 100u x 50u: 100 pF store. The start footer's gate, taken from VSS to NEG once at the stop, lifts NEG by about 25 mV. The size is set by the rise of NEG over a 20 us gap through D1 to D4, to -0.49 V at tt and to -0.36 V at ff_hot, where the stopped input current is 4.1 uA of its 5 uA} 300 -560 0 0 0.2 0.2 {}
T {Deep n-wells of this cell are tied to VOUT} -400 -220 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -460 0 0 {name=p0 lab=SP}
C {devices/ipin.sym} -400 -430 0 0 {name=p1 lab=SN}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=NEG}
C {devices/iopin.sym} -400 -370 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -460 0 0 {name=C1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -490 0 0 {name=l1 lab=FA}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l2 lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -460 0 0 {name=C2 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -490 0 0 {name=l3 lab=FB}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l4 lab=SP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -330 0 0 {name=M1 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l5 lab=FA}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l6 lab=NEG}
C {devices/lab_pin.sym} -120 -330 0 0 {name=l7 lab=FB}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l8 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -330 0 0 {name=M2 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -360 0 1 {name=l9 lab=FB}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l10 lab=NEG}
C {devices/lab_pin.sym} 40 -330 0 0 {name=l11 lab=FA}
C {devices/lab_pin.sym} 80 -330 0 1 {name=l12 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -330 0 0 {name=M3 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l13 lab=FA}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l15 lab=FB}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -330 0 0 {name=M4 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l17 lab=FB}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 440 -330 0 0 {name=l19 lab=FA}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/diode.sym} -300 120 0 0 {name=D1 model=diode_pw2nd_05v5 area=8 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} -300 150 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -300 90 0 0 {name=l22 lab=NEG}
C {sky130_fd_pr/diode.sym} -200 120 0 0 {name=D2 model=diode_pw2nd_05v5 area=8 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} -200 150 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -200 90 0 0 {name=l24 lab=NEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 140 0 0 {name=C3 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 110 0 0 {name=l25 lab=NEG}
C {devices/lab_pin.sym} 300 170 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 140 0 0 {name=C4 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 110 0 0 {name=l27 lab=NEG}
C {devices/lab_pin.sym} 380 170 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 140 0 0 {name=C5 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 110 0 0 {name=l29 lab=NEG}
C {devices/lab_pin.sym} 460 170 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 140 0 0 {name=C6 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 110 0 0 {name=l31 lab=NEG}
C {devices/lab_pin.sym} 540 170 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 140 0 0 {name=C7 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 0 {name=l33 lab=NEG}
C {devices/lab_pin.sym} 620 170 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C8 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l35 lab=NEG}
C {devices/lab_pin.sym} 300 290 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 260 0 0 {name=C9 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 0 {name=l37 lab=NEG}
C {devices/lab_pin.sym} 380 290 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 260 0 0 {name=C10 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 230 0 0 {name=l39 lab=NEG}
C {devices/lab_pin.sym} 460 290 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 260 0 0 {name=C11 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l41 lab=NEG}
C {devices/lab_pin.sym} 540 290 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 260 0 0 {name=C12 model=cap_mim_m3_1 W=100 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 lab=NEG}
C {devices/lab_pin.sym} 620 290 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/diode.sym} -100 120 0 0 {name=D3 model=diode_pw2nd_05v5 area=8 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} -100 150 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} -100 90 0 0 {name=l46 lab=NEG}
C {sky130_fd_pr/diode.sym} 0 120 0 0 {name=D4 model=diode_pw2nd_05v5 area=8 perim=12 spiceprefix=X}
C {devices/lab_pin.sym} 0 150 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 0 90 0 0 {name=l48 lab=NEG}
