v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND set-reset latch} -560 -320 0 0 0.4 0.4 {}
T {W=0.42 L=0.15: minimum load on the sense amplifier outputs} -300 -260 0 0 0.2 0.2 {}
T {FIRE = NOR(SN, !RN): high only while SN is low and RN is still high, so it is low in reset and while both inputs fall together. The inverter on RN switches early (P 1u against N 0.42u) and the NOR switches late on SN, so the two can never agree during the common fall} 780 -520 0 0 0.2 0.2 {}
T {Mirror on the other side, output ABOVE unused: SN and RN see exactly the same gates, so FIRE adds no offset} 1780 -520 0 0 0.2 0.2 {}
T {W=2u/1u: drives the burst gate of ctl} 1380 120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -520 -240 0 0 {name=p1 lab=SN}
C {devices/ipin.sym} -520 -200 0 0 {name=p2 lab=RN}
C {devices/opin.sym} -520 -160 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -520 -120 0 0 {name=p4 lab=QN}
C {devices/opin.sym} -520 -80 0 0 {name=p7 lab=FIRE}
C {devices/iopin.sym} -520 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -520 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 lab=SN}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 lab=Q}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=QN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=Q}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} -120 0 0 0 {name=l10 lab=SN}
C {devices/lab_pin.sym} -80 30 0 1 {name=l11 lab=NS}
C {devices/lab_pin.sym} -80 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 120 0 1 {name=l13 lab=NS}
C {devices/lab_pin.sym} -120 150 0 0 {name=l14 lab=QN}
C {devices/lab_pin.sym} -80 180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l18 lab=RN}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l19 lab=QN}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 lab=QN}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l25 lab=QN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 lab=RN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l27 lab=NR}
C {devices/lab_pin.sym} 420 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l29 lab=NR}
C {devices/lab_pin.sym} 380 150 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 420 180 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=lf1 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=lf2 lab=RN}
C {devices/lab_pin.sym} 820 -170 0 1 {name=lf3 lab=RNB}
C {devices/lab_pin.sym} 820 -200 0 1 {name=lf4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lf5 lab=RNB}
C {devices/lab_pin.sym} 780 0 0 0 {name=lf6 lab=RN}
C {devices/lab_pin.sym} 820 30 0 1 {name=lf7 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=lf8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=lf9 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lf10 lab=RNB}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=lf11 lab=FS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=lf12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=lf13 lab=FS}
C {devices/lab_pin.sym} 980 -150 0 0 {name=lf14 lab=SN}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=lf15 lab=FIREX}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=lf16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lf17 lab=FIREX}
C {devices/lab_pin.sym} 980 0 0 0 {name=lf18 lab=SN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lf19 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lf20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 1 {name=lf21 lab=FIREX}
C {devices/lab_pin.sym} 980 150 0 0 {name=lf22 lab=RNB}
C {devices/lab_pin.sym} 1020 180 0 1 {name=lf23 lab=VSS}
C {devices/lab_pin.sym} 1020 150 0 1 {name=lf24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=lf25 lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=lf26 lab=FIREX}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=lf27 lab=FIREB}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=lf28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lf29 lab=FIREB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lf30 lab=FIREX}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lf31 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lf32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=lf33 lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=lf34 lab=FIREB}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=lf35 lab=FIRE}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=lf36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lf37 lab=FIRE}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lf38 lab=FIREB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lf39 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lf40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=lf41 lab=VDD}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=lf42 lab=SN}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=lf43 lab=SNB}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=lf44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lf45 lab=SNB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lf46 lab=SN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=lf47 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lf48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=lf49 lab=VDD}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=lf50 lab=SNB}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=lf51 lab=AS}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=lf52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=lf53 lab=AS}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=lf54 lab=RN}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=lf55 lab=ABOVEX}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=lf56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lf57 lab=ABOVEX}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lf58 lab=RN}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lf59 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lf60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 1 {name=lf61 lab=ABOVEX}
C {devices/lab_pin.sym} 1980 150 0 0 {name=lf62 lab=SNB}
C {devices/lab_pin.sym} 2020 180 0 1 {name=lf63 lab=VSS}
C {devices/lab_pin.sym} 2020 150 0 1 {name=lf64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=lf65 lab=VDD}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=lf66 lab=ABOVEX}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=lf67 lab=ABOVEB}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=lf68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=lf69 lab=ABOVEB}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lf70 lab=ABOVEX}
C {devices/lab_pin.sym} 2220 30 0 1 {name=lf71 lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 1 {name=lf72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=lf73 lab=VDD}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=lf74 lab=ABOVEB}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=lf75 lab=ABOVE}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=lf76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=lf77 lab=ABOVE}
C {devices/lab_pin.sym} 2380 0 0 0 {name=lf78 lab=ABOVEB}
C {devices/lab_pin.sym} 2420 30 0 1 {name=lf79 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=lf80 lab=VSS}
