v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CHOPPED SOURCE PAIR} -400 -560 0 0 0.4 0.4 {}
T {four 75 nA units per source for an ABBA array with dummies: W=4 as the bias diode, L=10.67 for a ratio of 3, 171 um2 per source for 1% matching} -100 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=chop}
C {devices/ipin.sym} -400 -330 0 0 {name=p6 lab=chop_b}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=v_r}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=v_c}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MA1 L=10.67 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=sa}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MA2 L=10.67 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l7 lab=sa}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MA3 L=10.67 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l11 lab=sa}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MB1 L=10.67 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l15 lab=sb}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MB2 L=10.67 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l19 lab=sb}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MB3 L=10.67 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l23 lab=sb}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MA4 L=10.67 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l51 lab=sa}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MB4 L=10.67 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l55 lab=sb}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l56 lab=vdd}
T {steering cascodes: chop sets which of each pair is on, and the other one has its gate at vdd} -100 -200 0 0 0.2 0.2 {}
T {lvt W=1 L=0.5: a small gate to move at each edge, and the mirror keeps 0.4 V or more at 1.62 V} -100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MCAR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l57 lab=sa}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l58 lab=v_r}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l59 lab=steer}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MCAC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l61 lab=sa}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l62 lab=v_c}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l63 lab=steer_b}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MCBC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l65 lab=sb}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l66 lab=v_c}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l67 lab=steer}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MCBR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l69 lab=sb}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l70 lab=v_r}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l71 lab=steer_b}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l72 lab=vdd}
T {gate drivers, minimum size: steer is vdd while chop is low and vbpc_quiet while it is high, and steer_b follows chop_b} -100 40 0 0 0.2 0.2 {}
T {An NMOS pulls down to vbpc_quiet because a PMOS stops short of it at 1.62 V and 0 C, where vbpc sits near its threshold.} -100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 180 0 0 {name=l74 lab=steer}
C {devices/lab_pin.sym} -20 150 0 0 {name=l75 lab=chop}
C {devices/lab_pin.sym} 20 150 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l77 lab=steer}
C {devices/lab_pin.sym} 20 280 0 0 {name=l78 lab=vbpc_quiet}
C {devices/lab_pin.sym} -20 250 0 0 {name=l79 lab=chop}
C {devices/lab_pin.sym} 20 250 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MPU2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 520 180 0 0 {name=l82 lab=steer_b}
C {devices/lab_pin.sym} 480 150 0 0 {name=l83 lab=chop_b}
C {devices/lab_pin.sym} 520 150 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 0 {name=l85 lab=steer_b}
C {devices/lab_pin.sym} 520 280 0 0 {name=l86 lab=vbpc_quiet}
C {devices/lab_pin.sym} 480 250 0 0 {name=l87 lab=chop_b}
C {devices/lab_pin.sym} 520 250 0 0 {name=l88 lab=vss}
T {Each chop edge dumps a few fC of gate charge into the cascode bias. The filter keeps that kick off vbpc,} -100 360 0 0 0.2 0.2 {}
T {which the OTA shares: unfiltered it shifted f by 0.3%, and with 0.2 pF by 0.05%. About 460 kOhm and 0.85 pF, 0.4 us.} -100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RQ L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l89 lab=vbpc}
C {devices/lab_pin.sym} 0 530 0 0 {name=l90 lab=vbpc_quiet}
C {devices/lab_pin.sym} -20 500 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MQ L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 220 530 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l94 lab=vbpc_quiet}
C {devices/lab_pin.sym} 220 500 0 0 {name=l95 lab=vdd}
