v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC oscillator} -400 -560 0 0 0.4 0.4 {}
T {W=2400u L=0.8u nf=240: L=0.8u for Vth near 0 and low gds, W to swing the primary close to VIN} 40 -420 0 0 0.2 0.2 {}
T {M3 start footer, W=2400u L=0.8u nf=240: carries the cold start with FGS at VIN from the pull-up, then sits at NEG while PG is high. W=1200u cut the burst current to 227 uA at tt and, through the weaker secondary swing, left NEG at -0.17 V} 40 -220 0 0 0.2 0.2 {}
T {M11 burst footer, nfet_01v8_lvt W=480u L=0.15u nf=48: 2.22 ohm with FGB at 1.40 V (2.31 ohm at ff_hot) and about 1 pF of gate, so a burst takes 1.19 to 1.48 pC from VOUT, the most at ff_hot with VOUT at 1.70 V, and 1.52 pC there from a 0.35 V input. At W=460u I_on at VOUT = 1.45 V from 0.25 V fell from 151.6 uA to 149.0 uA at ss_cold, under its 150 uA floor, so W cannot shrink to buy margin on the charge. lvt conducts from about 0.5 V of VOUT in the free run and passes 33 nA at ff_hot with FGB at VSS and 0.35 V across it} 340 -220 0 0 0.2 0.2 {}
T {8 x 50u x 50u: 40 pF across the tank, with the pair and the transformers sets about 152 MHz at tt} 620 -560 0 0 0.2 0.2 {}
T {30u x 30u from DP to VSS: imbalance, turns the supply or footer step into a differential kick} 620 -160 0 0 0.2 0.2 {}
T {W=400u L=0.35u nf=80: pull-up, open once PGH is above VIN. It works in weak inversion at 0.25 V and 0 C, and W sets the time for FGS to follow the input to about 1 us} -400 -120 0 0 0.2 0.2 {}
T {W=10u L=0.8u: native diode, blocks current from FGS back to VIN; L=0.8u for a threshold above zero} -400 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=DP}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=DN}
C {devices/iopin.sym} -400 -410 0 0 {name=p4 lab=FGS}
C {devices/iopin.sym} -400 -395 0 0 {name=p7 lab=FGB}
C {devices/ipin.sym} -400 -380 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -400 0 0 {name=M1 W=2400 L=0.8 nf=240 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=DP}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=DN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=CS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -400 0 0 {name=M2 W=2400 L=0.8 nf=240 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 lab=DN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=DP}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 lab=CS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -200 0 0 {name=M3 W=2400 L=0.8 nf=240 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=CS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=FGS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -480 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l13 lab=DP}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l14 lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -480 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -510 0 0 {name=l15 lab=DN}
C {devices/lab_pin.sym} 700 -450 0 0 {name=l16 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -480 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -510 0 0 {name=l17 lab=DP}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l18 lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -480 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -510 0 0 {name=l19 lab=DN}
C {devices/lab_pin.sym} 860 -450 0 0 {name=l20 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -320 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l21 lab=DP}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l22 lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -320 0 0 {name=C6 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l23 lab=DN}
C {devices/lab_pin.sym} 700 -290 0 0 {name=l24 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -320 0 0 {name=C7 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l25 lab=DP}
C {devices/lab_pin.sym} 780 -290 0 0 {name=l26 lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -320 0 0 {name=C8 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -350 0 0 {name=l27 lab=DN}
C {devices/lab_pin.sym} 860 -290 0 0 {name=l28 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -200 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l29 lab=DP}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -40 0 0 {name=M4 W=400 L=0.35 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l31 lab=VIN}
C {devices/lab_pin.sym} -320 -40 0 0 {name=l32 lab=PGH}
C {devices/lab_pin.sym} -280 -10 0 1 {name=l33 lab=PU}
C {devices/lab_pin.sym} -280 -40 0 1 {name=l34 lab=VIN}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -300 120 0 0 {name=M5 W=10 L=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -280 90 0 1 {name=l35 lab=PU}
C {devices/lab_pin.sym} -320 120 0 0 {name=l36 lab=PU}
C {devices/lab_pin.sym} -280 150 0 1 {name=l37 lab=FGS}
C {devices/lab_pin.sym} -280 120 0 1 {name=l38 lab=VSS}
T {PG reaches the pull-up only through M6, so the input step that couples into the 400u gate stays off PG} -400 240 0 0 0.2 0.2 {}
T {M6 nfet_01v8 W=1u L=0.5u: diode from PG to PGH, holds PGH a threshold below PG so that M4 sees at most VOUT - 0.5 V against a drain near NEG} -400 270 0 0 0.2 0.2 {}
T {M7 native W=0.84u L=0.8u nf=2, M8 native W=0.42u L=0.8u in series: empty PGH after the input step while PG is low. M7 at W=0.42u left FGS 0.03 V behind at 0.5 us at ss_cold. M8 only leaks from VIN through M12 once PG is high, so it is the narrow one} -400 300 0 0 0.2 0.2 {}
T {M12 lvt W=1u L=0.35u: lifts PM towards VIN while PG is high, so M7 sits below its source and PGH leaks nothing. PGH then holds a threshold below the highest PG, and M4 stays off while VOUT falls to the falling trip of PG} -400 360 0 0 0.2 0.2 {}
T {M9 W=2u L=0.35u, M10 W=1u L=0.5u: PGB, PG inverted in the VIN range, a small load on PG} -400 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 420 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 390 0 1 {name=l39 lab=PG}
C {devices/lab_pin.sym} -320 420 0 0 {name=l40 lab=PG}
C {devices/lab_pin.sym} -280 450 0 1 {name=l41 lab=PGH}
C {devices/lab_pin.sym} -280 420 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -100 420 0 0 {name=M7 W=0.84 L=0.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -80 390 0 1 {name=l43 lab=PGH}
C {devices/lab_pin.sym} -120 420 0 0 {name=l44 lab=PGB}
C {devices/lab_pin.sym} -80 450 0 1 {name=l45 lab=PM}
C {devices/lab_pin.sym} -80 420 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -100 520 0 0 {name=M8 W=0.42 L=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -80 490 0 1 {name=l47 lab=PM}
C {devices/lab_pin.sym} -120 520 0 0 {name=l48 lab=PGB}
C {devices/lab_pin.sym} -80 550 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} -80 520 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 420 0 0 {name=M9 W=2 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 390 0 1 {name=l51 lab=VIN}
C {devices/lab_pin.sym} 80 420 0 0 {name=l52 lab=PG}
C {devices/lab_pin.sym} 120 450 0 1 {name=l53 lab=PGB}
C {devices/lab_pin.sym} 120 420 0 1 {name=l54 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l55 lab=PGB}
C {devices/lab_pin.sym} 80 520 0 0 {name=l56 lab=PG}
C {devices/lab_pin.sym} 120 550 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 120 520 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M11 W=480 L=0.15 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l59 lab=CS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l60 lab=FGB}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 420 0 0 {name=M12 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 390 0 1 {name=l90 lab=VIN}
C {devices/lab_pin.sym} 280 420 0 0 {name=l91 lab=PGB}
C {devices/lab_pin.sym} 320 450 0 1 {name=l92 lab=PM}
C {devices/lab_pin.sym} 320 420 0 1 {name=l93 lab=VIN}
