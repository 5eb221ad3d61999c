v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-good detector: M1 against a 20 Mohm pull-up, gate fed from a compensated divider} -420 -460 0 0 0.3 0.3 {}
T {RS+RT+RB about 25 Mohm, 60 nA at 1.5 V: tap at 0.51 of VOUT with PG low, 0.61 with RS shorted} -420 -420 0 0 0.2 0.2 {}
T {RS L=580u: shorted by P3 once PG is high, 150 to 210 mV of hysteresis at every corner} -260 -320 0 0 0.2 0.2 {}
T {RT L=1190u} -260 -170 0 0 0.2 0.2 {}
T {RB L=1860u: trips 1.14 to 1.38 V with the resistors and transistors at opposite corners} -260 -30 0 0 0.2 0.2 {}
T {CS 27x27 CT 18x18 CB 7x7: CB small so that the tap leads on a 1.1 V/us ramp, since M1 adds its gate to it} 140 -420 0 0 0.2 0.2 {}
T {RP1..RP4 L=650u each, about 19 Mohm: 70 nA in M1 at the trip, split so that X sees little of the body capacitance} 320 -420 0 0 0.2 0.2 {}
T {W=0.5u L=20u: 70 nA near 0.65 V, where Vgs spreads least over the corners; W=0.42u fails the ss model bin} 540 40 0 0 0.2 0.2 {}
T {W=0.42u L=0.5u: switch across RS} 540 -300 0 0 0.2 0.2 {}
T {pfet_01v8_hvt W=0.42u L=1u: weak side, keeps PG low while VOUT is below the device thresholds} 740 -200 0 0 0.2 0.2 {}
T {W=1u L=0.15u: strong side of the output inverter} 740 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} -400 -350 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -300 0 0 {name=RS L=580 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=t}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -160 0 0 {name=RT L=1190 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l4 lab=t}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -20 0 0 {name=RB L=1860 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 0 10 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -300 0 0 {name=CS model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l10 lab=VOUT}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l11 lab=t}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -160 0 0 {name=CT model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l12 lab=t}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l13 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -20 0 0 {name=CB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l14 lab=a}
C {devices/lab_pin.sym} 120 10 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -300 0 0 {name=RP1 L=650 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l16 lab=VOUT}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l17 lab=k1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -160 0 0 {name=RP2 L=650 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l19 lab=k1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l20 lab=k2}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -20 0 0 {name=RP3 L=650 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l22 lab=k2}
C {devices/lab_pin.sym} 300 10 0 0 {name=l23 lab=k3}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 120 0 0 {name=RP4 L=650 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 90 0 0 {name=l25 lab=k3}
C {devices/lab_pin.sym} 300 150 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 280 120 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M1 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l28 lab=x}
C {devices/lab_pin.sym} 480 0 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 520 30 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=P3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l32 lab=VOUT}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l34 lab=t}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l35 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -150 0 0 {name=MP2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l36 lab=VOUT}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l38 lab=PG}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l39 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l40 lab=PG}
C {devices/lab_pin.sym} 680 0 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 720 30 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l43 lab=VSS}
