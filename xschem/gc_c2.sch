v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCHED CAPACITOR} -400 -560 0 0 0.4 0.4 {}
T {C2: one 32.3 x 32.3 um MIM unit, bottom plate on vss, sized for 1.00 MHz with k at r = 2} -100 -560 0 0 0.2 0.2 {}
T {C3: two C2 units, r = 2 puts the v_sc pole near 45 kHz with R2's body; v_c ripple stays inside 30 mV} 300 -560 0 0 0.2 0.2 {}
T {minimum switches: charge injection stays near 0.1% of C2 V_SC} -100 40 0 0 0.2 0.2 {}
T {preset to the hold resistor while hold, so the loop starts near lock; minimum size, so its 1 mV drop moves least with temperature and vdd} 500 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=v_sc}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=v_tap}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -400 -330 0 0 {name=p6 lab=p1b}
C {devices/ipin.sym} -400 -300 0 0 {name=p7 lab=p2}
C {devices/ipin.sym} -400 -270 0 0 {name=p8 lab=hold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C2 model=cap_mim_m3_1 W=32.3 L=32.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=c2top}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C3_1 model=cap_mim_m3_1 W=32.3 L=32.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l3 lab=v_sc}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C3_2 model=cap_mim_m3_1 W=32.3 L=32.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l5 lab=v_sc}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l20 lab=v_sc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l22 lab=c2top}
C {devices/lab_pin.sym} 20 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 0 {name=l24 lab=v_sc}
C {devices/lab_pin.sym} 130 0 0 0 {name=l25 lab=p1b}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l26 lab=c2top}
C {devices/lab_pin.sym} 170 0 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MRST L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l28 lab=c2top}
C {devices/lab_pin.sym} 280 0 0 0 {name=l29 lab=p2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MHOLD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l32 lab=v_sc}
C {devices/lab_pin.sym} 480 0 0 0 {name=l33 lab=hold}
C {devices/lab_pin.sym} 520 30 0 0 {name=l34 lab=v_tap}
C {devices/lab_pin.sym} 520 0 0 0 {name=l35 lab=vss}
