v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Burst control} -600 -760 0 0 0.4 0.4 {}
T {Clock buffer: W=2u/1u then 4u/2u, drives the comparator and the logic} -300 -760 0 0 0.2 0.2 {}
T {CAL input: W=1u/1u} 500 -760 0 0 0.2 0.2 {}
T {Rising-edge delay: three W=0.42u L=8u PMOS in series, then the switch M7, charge DLY and 12u x 12u past the trip of M12 and M13 in at least 135 ns at ff_hot; M11 resets DLY as soon as CLK falls. The switch sits next to DLY because the inner nodes of the chain, left floating, were pumped far below VSS by each reset} -300 -560 0 0 0.2 0.2 {}
T {run = !PG or (BELOW and CLK and !CLKD and !CAL): NAND4 then NAND2, W=2u NMOS stacks for 1 ns edges} -300 -320 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=CKIN}
C {devices/opin.sym} -600 -670 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -600 -610 0 0 {name=p4 lab=CAL}
C {devices/ipin.sym} -600 -580 0 0 {name=p5 lab=BELOW}
C {devices/iopin.sym} -600 -550 0 0 {name=p6 lab=NEG}
C {devices/opin.sym} -600 -520 0 0 {name=p7 lab=FG}
C {devices/iopin.sym} -600 -490 0 0 {name=p8 lab=VOUT}
C {devices/iopin.sym} -600 -460 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -680 0 0 {name=M1 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -710 0 1 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} -320 -680 0 0 {name=l2 lab=CKIN}
C {devices/lab_pin.sym} -280 -650 0 1 {name=l3 lab=CKB}
C {devices/lab_pin.sym} -280 -680 0 1 {name=l4 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -600 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l6 lab=CKIN}
C {devices/lab_pin.sym} -280 -570 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -680 0 0 {name=M3 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -710 0 1 {name=l9 lab=VOUT}
C {devices/lab_pin.sym} -120 -680 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} -80 -650 0 1 {name=l11 lab=CLK}
C {devices/lab_pin.sym} -80 -680 0 1 {name=l12 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -600 0 0 {name=M4 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l13 lab=CLK}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} -80 -570 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -680 0 0 {name=M5 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -710 0 1 {name=l17 lab=VOUT}
C {devices/lab_pin.sym} 480 -680 0 0 {name=l18 lab=CAL}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l19 lab=CALB}
C {devices/lab_pin.sym} 520 -680 0 1 {name=l20 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -600 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l21 lab=CALB}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l22 lab=CAL}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -480 0 0 {name=M7 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -510 0 1 {name=l25 lab=D3}
C {devices/lab_pin.sym} -320 -480 0 0 {name=l26 lab=CKB}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l27 lab=DLY}
C {devices/lab_pin.sym} -280 -480 0 1 {name=l28 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -480 0 0 {name=M8 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -510 0 1 {name=l29 lab=VOUT}
C {devices/lab_pin.sym} -120 -480 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l31 lab=D1}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l32 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -480 0 0 {name=M9 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l33 lab=D1}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l35 lab=D2}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l36 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -480 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l37 lab=D2}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l39 lab=D3}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l40 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -380 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l41 lab=DLY}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l42 lab=CKB}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -380 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l45 lab=DLY}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -480 0 0 {name=M12 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l47 lab=VOUT}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l48 lab=DLY}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l49 lab=DLYB}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l50 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -380 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l51 lab=DLYB}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l52 lab=DLY}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -260 0 0 {name=M14 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l55 lab=VOUT}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l56 lab=BELOW}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l57 lab=NB}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l58 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -260 0 0 {name=M15 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l59 lab=VOUT}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l60 lab=CLK}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l61 lab=NB}
C {devices/lab_pin.sym} -80 -260 0 1 {name=l62 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -260 0 0 {name=M16 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l63 lab=VOUT}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l64 lab=DLYB}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l65 lab=NB}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l66 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -260 0 0 {name=M17 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l67 lab=VOUT}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l68 lab=CALB}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l69 lab=NB}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l70 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -160 0 0 {name=M18 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l71 lab=NB}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l72 lab=BELOW}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l73 lab=N1}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -160 0 0 {name=M19 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -190 0 1 {name=l75 lab=N1}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l76 lab=CLK}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l77 lab=N2}
C {devices/lab_pin.sym} -80 -160 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -160 0 0 {name=M20 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l79 lab=N2}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l80 lab=DLYB}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l81 lab=N3}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -160 0 0 {name=M21 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l83 lab=N3}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l84 lab=CALB}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -260 0 0 {name=M22 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l87 lab=VOUT}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l88 lab=PG}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l89 lab=RUN}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l90 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -260 0 0 {name=M23 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l91 lab=VOUT}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l92 lab=NB}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l93 lab=RUN}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l94 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -160 0 0 {name=M24 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l95 lab=RUN}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l96 lab=PG}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l97 lab=N4}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -160 0 0 {name=M25 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l99 lab=N4}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l100 lab=NB}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l102 lab=VSS}
T {Footer driver. Every device of the driver sits between NEG and VH, and VH follows VOUT about 0.6 V lower, so no device sees VOUT against NEG. Every device whose drain sits on NEG while the oscillator is stopped leaks from VH into NEG, and NEG must hold for a 20 us gap, so M31, M45 and M51 are long or regular-threshold devices. The rest are lvt, because VH - NEG is only about 1 V} -600 -60 0 0 0.2 0.2 {}
T {M26 lvt W=20u L=0.5u nf=4: diode from VOUT to VH, about 0.6 V below VOUT, so VH - NEG stays near 1.4 V at VOUT = 1.7 V} -300 -60 0 0 0.2 0.2 {}
T {C3 to C7 and C15 to C19, 10 x 50u x 50u: 50 pF on VH. With 25 pF the footer gate charge dropped VH by 0.2 V, and RP, left above the sagging VH, saw 1.93 V against NEG in the stalled-clock run} 700 -60 0 0 0.2 0.2 {}
T {M27 to M30: RUN into the VSS-to-VH range, W=2u/1u; M31 to M34: level shifter into the NEG-to-VH range. The lvt input PMOS M31, W=32u L=1u, must win over M33 (W=0.42u L=4u) with only VH of gate drive, also during the free run, when VH is a few hundred millivolts and NEG is already deep; at L=0.35u M31 leaked 1.3 uA into NEG at ff_hot, and with M33 at L=2u the shifter held FG towards NEG during the free run} -100 160 0 0 0.2 0.2 {}
T {NMOS bodies from M33 on sit on NEG in one deep n-well, and that deep n-well and the PMOS n-wells are tied to VH} -600 180 0 0 0.2 0.2 {}
T {M35, M36: RPB for the gate of M54, W=2u/2u} -400 240 0 0 0.2 0.2 {}
T {M37 to M40 W=1u, L=1u, and L=2u on the two devices of the falling RPD path; C2 (7u x 7u) holds X1 against the kick from RP: RPD falls about 10 ns after RP, so that M53 and M54 empty the footer gate into VSS before M52 turns on} -200 600 0 0 0.2 0.2 {}
T {M41 to M44: RNL = NOR(RP, RPD), W=4u/2u for the gate of M52} 240 240 0 0 0.2 0.2 {}
T {M45 to M50: PUG = NAND(RP, !RNL), so that M51 turns on only after M52 is off. M45 is L=1u (0.4 uA into NEG at L=0.35u, ff_hot), M49 and M50 W=16u for the larger gate of M51} -400 640 0 0 0.2 0.2 {}
T {M51 W=480u L=0.2u nf=48: regular threshold and L=0.2u leak 30 pA/um at ff_hot against 10 nA/um at L=0.15u, and W=480u still lifts FG at ss_cold with VH near 0.8 V; W=200u L=0.25u never turned on there} 760 260 0 0 0.2 0.2 {}
T {M52 W=20u nf=4: takes FG from VSS to NEG once M53 is off} 760 420 0 0 0.2 0.2 {}
T {M53 W=40u L=0.5u, M54 W=20u: dump the footer gate charge into VSS first, so that NEG takes only the part below VSS. L=0.5u because M53 leaks from VSS into NEG while stopped} 760 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=M26 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l103 lab=VOUT}
C {devices/lab_pin.sym} -320 0 0 0 {name=l104 lab=VOUT}
C {devices/lab_pin.sym} -280 30 0 1 {name=l105 lab=VH}
C {devices/lab_pin.sym} -280 0 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l107 lab=VH}
C {devices/lab_pin.sym} 700 30 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l109 lab=VH}
C {devices/lab_pin.sym} 780 30 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 0 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l111 lab=VH}
C {devices/lab_pin.sym} 860 30 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=C6 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l113 lab=VH}
C {devices/lab_pin.sym} 940 30 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=C7 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l115 lab=VH}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 0 0 0 {name=M27 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l117 lab=VH}
C {devices/lab_pin.sym} -120 0 0 0 {name=l118 lab=RUN}
C {devices/lab_pin.sym} -80 30 0 1 {name=l119 lab=RC}
C {devices/lab_pin.sym} -80 0 0 1 {name=l120 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 70 0 1 {name=l121 lab=RC}
C {devices/lab_pin.sym} -120 100 0 0 {name=l122 lab=RUN}
C {devices/lab_pin.sym} -80 130 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} -80 100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=M29 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l125 lab=VH}
C {devices/lab_pin.sym} 80 0 0 0 {name=l126 lab=RC}
C {devices/lab_pin.sym} 120 30 0 1 {name=l127 lab=RCB}
C {devices/lab_pin.sym} 120 0 0 1 {name=l128 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l129 lab=RCB}
C {devices/lab_pin.sym} 80 100 0 0 {name=l130 lab=RC}
C {devices/lab_pin.sym} 120 130 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M31 W=32 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l133 lab=VH}
C {devices/lab_pin.sym} 280 0 0 0 {name=l134 lab=RC}
C {devices/lab_pin.sym} 320 30 0 1 {name=l135 lab=RP}
C {devices/lab_pin.sym} 320 0 0 1 {name=l136 lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M32 W=8 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l137 lab=VH}
C {devices/lab_pin.sym} 480 0 0 0 {name=l138 lab=RCB}
C {devices/lab_pin.sym} 520 30 0 1 {name=l139 lab=RPN}
C {devices/lab_pin.sym} 520 0 0 1 {name=l140 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M33 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l141 lab=RP}
C {devices/lab_pin.sym} 280 100 0 0 {name=l142 lab=RPN}
C {devices/lab_pin.sym} 320 130 0 1 {name=l143 lab=NEG}
C {devices/lab_pin.sym} 320 100 0 1 {name=l144 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M34 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l145 lab=RPN}
C {devices/lab_pin.sym} 480 100 0 0 {name=l146 lab=RP}
C {devices/lab_pin.sym} 520 130 0 1 {name=l147 lab=NEG}
C {devices/lab_pin.sym} 520 100 0 1 {name=l148 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 300 0 0 {name=M35 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l149 lab=VH}
C {devices/lab_pin.sym} -320 300 0 0 {name=l150 lab=RP}
C {devices/lab_pin.sym} -280 330 0 1 {name=l151 lab=RPB}
C {devices/lab_pin.sym} -280 300 0 1 {name=l152 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 400 0 0 {name=M36 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 1 {name=l153 lab=RPB}
C {devices/lab_pin.sym} -320 400 0 0 {name=l154 lab=RP}
C {devices/lab_pin.sym} -280 430 0 1 {name=l155 lab=NEG}
C {devices/lab_pin.sym} -280 400 0 1 {name=l156 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 300 0 0 {name=M37 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 1 {name=l157 lab=VH}
C {devices/lab_pin.sym} -120 300 0 0 {name=l158 lab=RP}
C {devices/lab_pin.sym} -80 330 0 1 {name=l159 lab=X1}
C {devices/lab_pin.sym} -80 300 0 1 {name=l160 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 400 0 0 {name=M38 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 370 0 1 {name=l161 lab=X1}
C {devices/lab_pin.sym} -120 400 0 0 {name=l162 lab=RP}
C {devices/lab_pin.sym} -80 430 0 1 {name=l163 lab=NEG}
C {devices/lab_pin.sym} -80 400 0 1 {name=l164 lab=NEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 520 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 490 0 0 {name=l165 lab=X1}
C {devices/lab_pin.sym} -20 550 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=M39 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l167 lab=VH}
C {devices/lab_pin.sym} 80 300 0 0 {name=l168 lab=X1}
C {devices/lab_pin.sym} 120 330 0 1 {name=l169 lab=RPD}
C {devices/lab_pin.sym} 120 300 0 1 {name=l170 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M40 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l171 lab=RPD}
C {devices/lab_pin.sym} 80 400 0 0 {name=l172 lab=X1}
C {devices/lab_pin.sym} 120 430 0 1 {name=l173 lab=NEG}
C {devices/lab_pin.sym} 120 400 0 1 {name=l174 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M41 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l175 lab=VH}
C {devices/lab_pin.sym} 280 300 0 0 {name=l176 lab=RP}
C {devices/lab_pin.sym} 320 330 0 1 {name=l177 lab=NR1}
C {devices/lab_pin.sym} 320 300 0 1 {name=l178 lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M42 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l179 lab=NR1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l180 lab=RPD}
C {devices/lab_pin.sym} 320 430 0 1 {name=l181 lab=RNL}
C {devices/lab_pin.sym} 320 400 0 1 {name=l182 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=M43 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l183 lab=RNL}
C {devices/lab_pin.sym} 280 520 0 0 {name=l184 lab=RP}
C {devices/lab_pin.sym} 320 550 0 1 {name=l185 lab=NEG}
C {devices/lab_pin.sym} 320 520 0 1 {name=l186 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 520 0 0 {name=M44 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 1 {name=l187 lab=RNL}
C {devices/lab_pin.sym} 480 520 0 0 {name=l188 lab=RPD}
C {devices/lab_pin.sym} 520 550 0 1 {name=l189 lab=NEG}
C {devices/lab_pin.sym} 520 520 0 1 {name=l190 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 700 0 0 {name=M45 W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l191 lab=VH}
C {devices/lab_pin.sym} -320 700 0 0 {name=l192 lab=RNL}
C {devices/lab_pin.sym} -280 730 0 1 {name=l193 lab=RNLB}
C {devices/lab_pin.sym} -280 700 0 1 {name=l194 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 800 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 1 {name=l195 lab=RNLB}
C {devices/lab_pin.sym} -320 800 0 0 {name=l196 lab=RNL}
C {devices/lab_pin.sym} -280 830 0 1 {name=l197 lab=NEG}
C {devices/lab_pin.sym} -280 800 0 1 {name=l198 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 700 0 0 {name=M47 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 670 0 1 {name=l199 lab=VH}
C {devices/lab_pin.sym} -120 700 0 0 {name=l200 lab=RP}
C {devices/lab_pin.sym} -80 730 0 1 {name=l201 lab=PUG}
C {devices/lab_pin.sym} -80 700 0 1 {name=l202 lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 700 0 0 {name=M48 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 1 {name=l203 lab=VH}
C {devices/lab_pin.sym} 80 700 0 0 {name=l204 lab=RNLB}
C {devices/lab_pin.sym} 120 730 0 1 {name=l205 lab=PUG}
C {devices/lab_pin.sym} 120 700 0 1 {name=l206 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 800 0 0 {name=M49 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 770 0 1 {name=l207 lab=PUG}
C {devices/lab_pin.sym} -120 800 0 0 {name=l208 lab=RP}
C {devices/lab_pin.sym} -80 830 0 1 {name=l209 lab=NA1}
C {devices/lab_pin.sym} -80 800 0 1 {name=l210 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 900 0 0 {name=M50 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 870 0 1 {name=l211 lab=NA1}
C {devices/lab_pin.sym} -120 900 0 0 {name=l212 lab=RNLB}
C {devices/lab_pin.sym} -80 930 0 1 {name=l213 lab=NA2}
C {devices/lab_pin.sym} -80 900 0 1 {name=l214 lab=NEG}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M51 W=480 L=0.2 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l215 lab=VH}
C {devices/lab_pin.sym} 680 300 0 0 {name=l216 lab=PUG}
C {devices/lab_pin.sym} 720 330 0 1 {name=l217 lab=FG}
C {devices/lab_pin.sym} 720 300 0 1 {name=l218 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 450 0 0 {name=M52 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 1 {name=l219 lab=FG}
C {devices/lab_pin.sym} 680 450 0 0 {name=l220 lab=RNL}
C {devices/lab_pin.sym} 720 480 0 1 {name=l221 lab=NEG}
C {devices/lab_pin.sym} 720 450 0 1 {name=l222 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=M53 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l223 lab=FG}
C {devices/lab_pin.sym} 680 600 0 0 {name=l224 lab=RPD}
C {devices/lab_pin.sym} 720 630 0 1 {name=l225 lab=PD}
C {devices/lab_pin.sym} 720 600 0 1 {name=l226 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 720 0 0 {name=M54 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 1 {name=l227 lab=PD}
C {devices/lab_pin.sym} 680 720 0 0 {name=l228 lab=RPB}
C {devices/lab_pin.sym} 720 750 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 720 720 0 1 {name=l230 lab=NEG}
T {C8 to C11, 6u x 6u: hold the inner nodes of the NAND stacks and NB against the kick of a switching gate, which took N1 0.3 V below VSS and NB 0.12 V above VOUT} 500 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -330 0 0 {name=C8 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l231 lab=N1}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -330 0 0 {name=C9 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l233 lab=N2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -330 0 0 {name=C10 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l235 lab=N4}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -330 0 0 {name=C11 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l237 lab=NB}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l238 lab=VSS}
C {devices/iopin.sym} -600 -430 0 0 {name=p10 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 700 0 0 {name=M55 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l901 lab=PUG}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l902 lab=VH}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l903 lab=RPD}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l904 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 900 0 0 {name=M56 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l905 lab=NA2}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l906 lab=NEG}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l907 lab=RPD}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l908 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=M57 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l909 lab=RPDB}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l910 lab=VH}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l911 lab=RPD}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l912 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 800 0 0 {name=M58 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l913 lab=RPDB}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l914 lab=NEG}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l915 lab=RPD}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l916 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 700 0 0 {name=M59 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l917 lab=VPCB}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l918 lab=VH}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l919 lab=RP}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l920 lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 700 0 0 {name=M60 W=8 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l921 lab=VPCB}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l922 lab=VH}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l923 lab=RPDB}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l924 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=M61 W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l925 lab=VPCB}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l926 lab=NV1}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l927 lab=RP}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l928 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=M62 W=8 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l929 lab=NV1}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l930 lab=NEG}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l931 lab=RPDB}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l932 lab=NEG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 300 0 0 {name=M63 W=300 L=0.35 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l933 lab=FG}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l934 lab=VIN}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l935 lab=VPCB}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l936 lab=VH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1050 0 0 {name=C12 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1020 0 0 {name=l937 lab=NA1}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l938 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1050 0 0 {name=C13 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1020 0 0 {name=l939 lab=NA2}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=l940 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1050 0 0 {name=C14 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1020 0 0 {name=l941 lab=NV1}
C {devices/lab_pin.sym} 1300 1080 0 0 {name=l942 lab=VSS}
T {M55, M56: PUG = NAND(RP, RPD, !RNL). RPD rises 4 to 8 ns after RP, so M51 waits for M63} 1100 600 0 0 0.2 0.2 {}
T {M57 to M62: VPCB = NAND(RP, !RPD), low for the 4 to 8 ns between RP and RPD at the start of a burst} 1300 560 0 0 0.2 0.2 {}
T {M63 W=300u nf=60: takes the footer gate from NEG to VIN from the input before M51 tops it up from VH, so VOUT pays only for the part above VIN (5.8 pC against 7.4 pC a burst at tt). Its n-well is on VH, because on VIN the drain junction would conduct from FG into VIN for the whole burst} 1900 160 0 0 0.2 0.2 {}
T {C12 to C14, 6u x 6u: the inner nodes of the new stacks were kicked to -0.97 V at the PG edge} 1100 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1300 0 0 {name=C15 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1270 0 0 {name=l943 lab=VH}
C {devices/lab_pin.sym} 2300 1330 0 0 {name=l944 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 1300 0 0 {name=C16 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1270 0 0 {name=l945 lab=VH}
C {devices/lab_pin.sym} 2380 1330 0 0 {name=l946 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 1300 0 0 {name=C17 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1270 0 0 {name=l947 lab=VH}
C {devices/lab_pin.sym} 2460 1330 0 0 {name=l948 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1300 0 0 {name=C18 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1270 0 0 {name=l949 lab=VH}
C {devices/lab_pin.sym} 2540 1330 0 0 {name=l950 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 1300 0 0 {name=C19 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1270 0 0 {name=l951 lab=VH}
C {devices/lab_pin.sym} 2620 1330 0 0 {name=l952 lab=VSS}
