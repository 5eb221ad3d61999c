v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled doubler stage} -400 -400 0 0 0.4 0.4 {}
T {W=60u L=0.15u nf=12: switch resistance well below that of the flying capacitor at 150 MHz, which takes the input energy per coulomb from 14 V to 12 V; body on VI in its deep n-well. At ff_hot from 0.25 V this lvt bin has Vth 0.52 V and conducts at about 0.04 V of overdrive (pump_stages), but W=120u gave 67 uA against 69 uA, because its gate loads the other flying node, and L=0.5u 62 uA. Body on VO lowers Vth by 0.06 V and gave 82 uA, but it forward-biases the well by the stage gain and raised the stopped leak from VOUT at ff_hot from 7.7 to 17 uA, so the body stays on VI} -120 -340 0 0 0.2 0.2 {}
T {W=80u L=0.35u nf=16: L for the gate swing; well on VO. The lvt PMOS has |Vth| near 0.13 V at ff_hot and reverts charge from VO into the falling flying node while its gate still sits low: at W=120u that was 80 to 110 fC a cycle in each stage at VOUT = 1.45 V from 0.25 V. W=80u took I_on there from 69 to 79 uA, with tt unchanged at 191 uA and ss_cold at 185 against 191 uA; W=60u lost ss_cold (177 uA), W=240u halved ff_hot (32 uA), and L=0.5u at W=120u gave 70 uA} -120 -60 0 0 0.2 0.2 {}
T {30u x 30u, 1.8 pF: with these switches, about 380 uA into 1.5 V from a 0.6 V secondary at 153 MHz. At 2.7 pF I_on at VOUT = 1.45 V from 0.25 V rose from 79 / 191 / 185 uA (ff_hot / tt / ss_cold) to 89 / 205 / 204 uA, but at 0.35 V the pump then delivers about 10 % more than the first sizes, VOUT peaked 14 mV higher in regulation and the comparator's XN with it (1.9475 V against 1.931 V at tt), so C stays. No hold on VO: 1.8 pF from VO to VSS gave 85 / 195 / 188 uA, but the better-charged stage-2 flying capacitor then held 1.83 V against 1.70 V in the stalled-clock run at tt and 0.35 V} 400 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=VI}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=VO}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -400 -250 0 0 {name=p4 lab=CKN}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -220 0 0 {name=M1 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l1 lab=FA}
C {devices/lab_pin.sym} -120 -220 0 0 {name=l2 lab=FB}
C {devices/lab_pin.sym} -80 -190 0 1 {name=l3 lab=VI}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l4 lab=VI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -220 0 0 {name=M2 W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l5 lab=FB}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l6 lab=FA}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l7 lab=VI}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l8 lab=VI}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -100 0 0 {name=M3 W=80 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l9 lab=VO}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l10 lab=FB}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l11 lab=FA}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l12 lab=VO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M4 W=80 L=0.35 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l13 lab=VO}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=FA}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l15 lab=FB}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l16 lab=VO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -220 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l17 lab=FA}
C {devices/lab_pin.sym} 400 -190 0 0 {name=l18 lab=CKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -220 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l19 lab=FB}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l20 lab=CKN}
