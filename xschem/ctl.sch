v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Burst control} -600 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -700 0 0 {name=p1 lab=CKIN}
C {devices/opin.sym} -600 -670 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -600 -610 0 0 {name=p4 lab=CAL}
C {devices/ipin.sym} -600 -580 0 0 {name=p5 lab=FIRE}
C {devices/iopin.sym} -600 -550 0 0 {name=p6 lab=NEG}
C {devices/opin.sym} -600 -520 0 0 {name=p7 lab=FGS}
C {devices/opin.sym} -600 -490 0 0 {name=p8 lab=FGB}
C {devices/iopin.sym} -600 -460 0 0 {name=p9 lab=VOUT}
C {devices/iopin.sym} -600 -430 0 0 {name=p10 lab=VSS}
C {devices/iopin.sym} -600 -400 0 0 {name=p11 lab=VIN}
T {Clock buffer: W=0.84u/0.42u then 2u/1u, drives the comparator and the logic. It is the only stage that switches at the clock rate. At W=2u/1u then 4u/2u it took 0.29 uA from VOUT at tt with CLK unloaded, most of it through both devices of the first stage on the 2 ns edges of CKIN, and now 0.12 uA, with CLK edges of 0.55 ns into 30 fF} -300 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -700 0 0 {name=M1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -730 0 1 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} -320 -700 0 0 {name=l2 lab=CKIN}
C {devices/lab_pin.sym} -280 -670 0 1 {name=l3 lab=CKB}
C {devices/lab_pin.sym} -280 -700 0 1 {name=l4 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -600 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l5 lab=CKB}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l6 lab=CKIN}
C {devices/lab_pin.sym} -280 -570 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -700 0 0 {name=M3 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -730 0 1 {name=l9 lab=VOUT}
C {devices/lab_pin.sym} -120 -700 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} -80 -670 0 1 {name=l11 lab=CLK}
C {devices/lab_pin.sym} -80 -700 0 1 {name=l12 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -600 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l13 lab=CLK}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} -80 -570 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l16 lab=VSS}
T {CAL input: W=1u/1u} 500 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -700 0 0 {name=M5 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l17 lab=VOUT}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l18 lab=CAL}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l19 lab=CALB}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l20 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -600 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l21 lab=CALB}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l22 lab=CAL}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l24 lab=VSS}
T {M14 to M20: REQ = FIRE and CLK and !CAL as NQ = NAND3, with CLK at the foot of the stack, so that the stack nodes stay at VSS while FIRE is low and nothing but the clock buffer toggles at 4 MHz} 900 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=M14 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l25 lab=VOUT}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l26 lab=FIRE}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l27 lab=NQ}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l28 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=M15 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l29 lab=VOUT}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l31 lab=NQ}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l32 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -700 0 0 {name=M17 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l33 lab=VOUT}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l34 lab=CALB}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l35 lab=NQ}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l36 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -600 0 0 {name=M18 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l37 lab=NQ}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l38 lab=FIRE}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l39 lab=N1}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -500 0 0 {name=M19 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l41 lab=N1}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l42 lab=CALB}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l43 lab=N2}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=M20 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l45 lab=N2}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l46 lab=CLK}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -700 0 0 {name=M64 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l49 lab=VOUT}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l50 lab=NQ}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l51 lab=REQ}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l52 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -600 0 0 {name=M65 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l53 lab=REQ}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l54 lab=NQ}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l56 lab=VSS}
T {Rising-edge delay CLKD: three W=0.42u L=8u PMOS in series, then the switch M7, charge DLY and 12u x 12u past the trip of M12 and M13 in at least 135 ns at ff_hot. M7 and the reset M11 take NQ, so DLY charges only while a burst is requested and resets as soon as CLK or FIRE falls. The switch sits next to DLY because the inner nodes of the chain, left floating, were pumped far below VSS by each reset. Recharged at every clock, C1 was part of the 0.68 to 0.75 uA that ctl took between bursts. The delay now takes 3 nA from VOUT between bursts at tt (ctl_idle)} -300 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -480 0 0 {name=M7 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -510 0 1 {name=l57 lab=D3}
C {devices/lab_pin.sym} -320 -480 0 0 {name=l58 lab=NQ}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l59 lab=DLY}
C {devices/lab_pin.sym} -280 -480 0 1 {name=l60 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -480 0 0 {name=M8 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -510 0 1 {name=l61 lab=VOUT}
C {devices/lab_pin.sym} -120 -480 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l63 lab=D1}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l64 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=M9 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l65 lab=D1}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l67 lab=D2}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l68 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -480 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l69 lab=D2}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l71 lab=D3}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l72 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -380 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -410 0 1 {name=l73 lab=DLY}
C {devices/lab_pin.sym} -320 -380 0 0 {name=l74 lab=NQ}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -280 -380 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -380 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l77 lab=DLY}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=M12 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l79 lab=VOUT}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l80 lab=DLY}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l81 lab=DLYB}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l82 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -380 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l83 lab=DLYB}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l84 lab=DLY}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l86 lab=VSS}
T {run = !PG or (REQ and !CLKD): NB = NAND2(REQ, DLYB), then RUN = NAND2(PG, NB), W=2u NMOS stacks for 1 ns edges} -300 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -260 0 0 {name=M16 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l87 lab=VOUT}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l88 lab=DLYB}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l89 lab=NB}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l90 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -260 0 0 {name=M66 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -290 0 1 {name=l91 lab=VOUT}
C {devices/lab_pin.sym} -220 -260 0 0 {name=l92 lab=REQ}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l93 lab=NB}
C {devices/lab_pin.sym} -180 -260 0 1 {name=l94 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -160 0 0 {name=M21 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l95 lab=NB}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l96 lab=REQ}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l97 lab=N3}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -60 0 0 {name=M67 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 1 {name=l99 lab=N3}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l100 lab=DLYB}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} -280 -60 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=M22 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l103 lab=VOUT}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l104 lab=PG}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l105 lab=RUN}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l106 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -260 0 0 {name=M23 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l107 lab=VOUT}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l108 lab=NB}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l109 lab=RUN}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l110 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=M24 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l111 lab=RUN}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l112 lab=PG}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l113 lab=N4}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=M25 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l115 lab=N4}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l116 lab=NB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l118 lab=VSS}
T {C8 to C11, 6u x 6u: hold the inner nodes of the NAND stacks and NB against the kick of a switching gate, which took N1 0.3 V below VSS and NB 0.12 V above VOUT. Between bursts N1 and N2 stay at VSS, and the burst gate with C8 and C9 takes 6 nA from VOUT at tt, the run gate with C10 and C11 12 nA (ctl_idle)} 500 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -330 0 0 {name=C8 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l119 lab=N1}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -330 0 0 {name=C9 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l121 lab=N2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -330 0 0 {name=C10 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l123 lab=N4}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -330 0 0 {name=C11 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l125 lab=NB}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l126 lab=VSS}
T {Burst footer driver from VOUT: M68, M69 W=4u/2u, then M70 W=12u L=0.15u and M71 W=4u for edges of 1.1 ns up and 0.75 ns down into the 1 pF of M11 in osc (top run at tt). FGB follows RUN, so it is at VOUT through the free run and in every burst. M70 is a regular PMOS because it holds its drain at VSS between bursts, at 1 nA/um less leakage from VOUT than lvt. It lets FGB follow VOUT only from about 0.66 / 0.79 / 0.51 V of VOUT (tt / ss_cold / ff_hot). An lvt helper beside it followed from about 0.5 V, but took the gate charge at ff_hot over 1.5 pC a burst, so it was not kept} 300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -160 0 0 {name=M68 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l127 lab=VOUT}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l128 lab=RUN}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l129 lab=FGN}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l130 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=M69 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l131 lab=FGN}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l132 lab=RUN}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=M70 W=12 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l135 lab=VOUT}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l136 lab=FGN}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l137 lab=FGB}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l138 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=M71 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l139 lab=FGB}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l140 lab=FGN}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l142 lab=VSS}
T {M72 to M75: PGB and PGV, PG inverted and restored from VOUT, W=1u/1u then 4u/2u. PGV drives the dump switch M54 at the PG trip without waiting for the level shifter} 800 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -160 0 0 {name=M72 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l143 lab=VOUT}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l144 lab=PG}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l145 lab=PGB}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l146 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -60 0 0 {name=M73 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l147 lab=PGB}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l148 lab=PG}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -160 0 0 {name=M74 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l151 lab=VOUT}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l152 lab=PGB}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l153 lab=PGV}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l154 lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -60 0 0 {name=M75 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l155 lab=PGV}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l156 lab=PGB}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l158 lab=VSS}
T {Start footer driver. FGS is released to the pull-up in osc while PG is low. At the PG trip M54 and M53 dump it into VSS, and only then M52 takes it to NEG, where it stays while PG is high. The level shifter switches once per PG edge and never per burst. Every device of the shifter sits between NEG and VH, and VH follows VOUT about 0.6 V lower, so no device sees VOUT against NEG} -600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 160 0 0 {name=M26 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 130 0 1 {name=l159 lab=VOUT}
C {devices/lab_pin.sym} -320 160 0 0 {name=l160 lab=VOUT}
C {devices/lab_pin.sym} -280 190 0 1 {name=l161 lab=VH}
C {devices/lab_pin.sym} -280 160 0 1 {name=l162 lab=VSS}
T {M26 lvt W=20u L=0.5u nf=4: diode from VOUT to VH, about 0.6 V below VOUT, so VH - NEG stays near 1.4 V at VOUT = 1.7 V} -300 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 160 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 130 0 0 {name=l163 lab=VH}
C {devices/lab_pin.sym} -100 190 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 160 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -20 130 0 0 {name=l165 lab=VH}
C {devices/lab_pin.sym} -20 190 0 0 {name=l166 lab=VSS}
T {C3, C4 2 x 50u x 50u: 10 pF on VH. The shifter takes its charge from VH only at the PG edges, so the 50 pF that the cycled footer gate needed are gone} 60 140 0 0 0.2 0.2 {}
T {M27 to M30: PGB into the VSS-to-VH range, W=1u for M28 to M30. M27 is W=0.42u L=1u, so that RC rises over a few ns at the PG trip and the channel charge of M31 leaves into VH: at W=2u it kicked RP 0.14 V above VH and M33 saw 1.92 V against NEG. M31 to M34: level shifter into the NEG-to-VH range, RP high while PG is low. The lvt input PMOS M31, W=32u L=1u, must win over M33 (W=0.42u L=4u) with only VH of gate drive, also during the free run, when VH is a few hundred millivolts and NEG is already deep. At L=0.35u M31 leaked 1.3 uA into NEG at ff_hot} -600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 400 0 0 {name=M27 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 1 {name=l167 lab=VH}
C {devices/lab_pin.sym} -320 400 0 0 {name=l168 lab=PGB}
C {devices/lab_pin.sym} -280 430 0 1 {name=l169 lab=RC}
C {devices/lab_pin.sym} -280 400 0 1 {name=l170 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 500 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 1 {name=l171 lab=RC}
C {devices/lab_pin.sym} -320 500 0 0 {name=l172 lab=PGB}
C {devices/lab_pin.sym} -280 530 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} -280 500 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 400 0 0 {name=M29 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 370 0 1 {name=l175 lab=VH}
C {devices/lab_pin.sym} -120 400 0 0 {name=l176 lab=RC}
C {devices/lab_pin.sym} -80 430 0 1 {name=l177 lab=RCB}
C {devices/lab_pin.sym} -80 400 0 1 {name=l178 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 500 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 470 0 1 {name=l179 lab=RCB}
C {devices/lab_pin.sym} -120 500 0 0 {name=l180 lab=RC}
C {devices/lab_pin.sym} -80 530 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} -80 500 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 400 0 0 {name=M31 W=32 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l183 lab=VH}
C {devices/lab_pin.sym} 80 400 0 0 {name=l184 lab=RC}
C {devices/lab_pin.sym} 120 430 0 1 {name=l185 lab=RP}
C {devices/lab_pin.sym} 120 400 0 1 {name=l186 lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M32 W=8 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l187 lab=VH}
C {devices/lab_pin.sym} 280 400 0 0 {name=l188 lab=RCB}
C {devices/lab_pin.sym} 320 430 0 1 {name=l189 lab=RPN}
C {devices/lab_pin.sym} 320 400 0 1 {name=l190 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 500 0 0 {name=M33 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 1 {name=l191 lab=RP}
C {devices/lab_pin.sym} 80 500 0 0 {name=l192 lab=RPN}
C {devices/lab_pin.sym} 120 530 0 1 {name=l193 lab=NEG}
C {devices/lab_pin.sym} 120 500 0 1 {name=l194 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=M34 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l195 lab=RPN}
C {devices/lab_pin.sym} 280 500 0 0 {name=l196 lab=RP}
C {devices/lab_pin.sym} 320 530 0 1 {name=l197 lab=NEG}
C {devices/lab_pin.sym} 320 500 0 1 {name=l198 lab=NEG}
T {The NMOS of the shifter from M33 on sit on NEG in one deep n-well and M53 in a p-well of its own on FGS. That deep n-well and the PMOS n-wells of the shifter are tied to VH} -600 340 0 0 0.2 0.2 {}
T {M37 to M40 W=1u, L=1u, and L=2u on the two devices of the falling RPD path. C2 (7u x 7u) holds X1 against the kick from RP. RPD falls about 10 ns after RP, so that M53 stays on until FGS is at VSS, before M52 turns on} -600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 700 0 0 {name=M37 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l199 lab=VH}
C {devices/lab_pin.sym} -320 700 0 0 {name=l200 lab=RP}
C {devices/lab_pin.sym} -280 730 0 1 {name=l201 lab=X1}
C {devices/lab_pin.sym} -280 700 0 1 {name=l202 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 800 0 0 {name=M38 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 1 {name=l203 lab=X1}
C {devices/lab_pin.sym} -320 800 0 0 {name=l204 lab=RP}
C {devices/lab_pin.sym} -280 830 0 1 {name=l205 lab=NEG}
C {devices/lab_pin.sym} -280 800 0 1 {name=l206 lab=NEG}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 750 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 720 0 0 {name=l207 lab=X1}
C {devices/lab_pin.sym} -200 780 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 700 0 0 {name=M39 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 670 0 1 {name=l209 lab=VH}
C {devices/lab_pin.sym} -120 700 0 0 {name=l210 lab=X1}
C {devices/lab_pin.sym} -80 730 0 1 {name=l211 lab=RPD}
C {devices/lab_pin.sym} -80 700 0 1 {name=l212 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 800 0 0 {name=M40 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 770 0 1 {name=l213 lab=RPD}
C {devices/lab_pin.sym} -120 800 0 0 {name=l214 lab=X1}
C {devices/lab_pin.sym} -80 830 0 1 {name=l215 lab=NEG}
C {devices/lab_pin.sym} -80 800 0 1 {name=l216 lab=NEG}
T {M41 to M44: RNL = NOR(RP, RPD), W=4u/2u for the gate of M52} 100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 700 0 0 {name=M41 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 1 {name=l217 lab=VH}
C {devices/lab_pin.sym} 80 700 0 0 {name=l218 lab=RP}
C {devices/lab_pin.sym} 120 730 0 1 {name=l219 lab=NR1}
C {devices/lab_pin.sym} 120 700 0 1 {name=l220 lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 700 0 0 {name=M42 W=4 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l221 lab=NR1}
C {devices/lab_pin.sym} 180 700 0 0 {name=l222 lab=RPD}
C {devices/lab_pin.sym} 220 730 0 1 {name=l223 lab=RNL}
C {devices/lab_pin.sym} 220 700 0 1 {name=l224 lab=VH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 800 0 0 {name=M43 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=l225 lab=RNL}
C {devices/lab_pin.sym} 80 800 0 0 {name=l226 lab=RP}
C {devices/lab_pin.sym} 120 830 0 1 {name=l227 lab=NEG}
C {devices/lab_pin.sym} 120 800 0 1 {name=l228 lab=NEG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=M44 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l229 lab=RNL}
C {devices/lab_pin.sym} 180 800 0 0 {name=l230 lab=RPD}
C {devices/lab_pin.sym} 220 830 0 1 {name=l231 lab=NEG}
C {devices/lab_pin.sym} 220 800 0 1 {name=l232 lab=NEG}
T {M52 W=20u nf=4: takes FGS from VSS to NEG once M53 is off and holds it there} 600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=M52 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l233 lab=FGS}
C {devices/lab_pin.sym} 580 700 0 0 {name=l234 lab=RNL}
C {devices/lab_pin.sym} 620 730 0 1 {name=l235 lab=NEG}
C {devices/lab_pin.sym} 620 700 0 1 {name=l236 lab=NEG}
T {M53 lvt W=80u L=0.5u, body on FGS: on from the free run, so the dump waits only for M54. With its body on NEG it had about 0.15 V of overdrive from VH at the trip. L=0.5u because it holds VSS off NEG for good once PG is high} 900 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=M53 W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l237 lab=FGS}
C {devices/lab_pin.sym} 880 700 0 0 {name=l238 lab=RPD}
C {devices/lab_pin.sym} 920 730 0 1 {name=l239 lab=PD}
C {devices/lab_pin.sym} 920 700 0 1 {name=l240 lab=FGS}
T {M54 lvt W=40u nf=4: gate PGV from VOUT, dumps FGS from VIN into VSS within a few ns of the PG trip, in step with FGB} 900 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=M54 W=40 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l241 lab=PD}
C {devices/lab_pin.sym} 880 900 0 0 {name=l242 lab=PGV}
C {devices/lab_pin.sym} 920 930 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 920 900 0 1 {name=l244 lab=VSS}
T {VIN is kept as a port of the block, and no device of this cell connects to it} -600 -430 0 0 0.2 0.2 {}
