v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=v_ctrl}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=v_mid}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vsp}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vsn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vsp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=v_ctrl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=s6}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {weak inversion, so its Vgs moves little} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R6 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=s6}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=sc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
T {about 1 Mohm, sets the slope} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M10 L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l8 lab=sc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 lab=vss}
T {clamp, with M18 about 450 nA} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M18 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l12 lab=sc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 lab=vss}
T {half unit, trims the clamp} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M11 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l16 lab=vsp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l19 lab=vdd}
T {offset current, about 60 nA} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M7 L=2 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l20 lab=vsp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=vsp}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l23 lab=vdd}
T {three ring units, mirror 3 to 1} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l24 lab=vsn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=vsp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l27 lab=vdd}
T {one ring unit} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M9 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l28 lab=vsn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=vsn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l31 lab=vss}
T {matches the ring NMOS starving device} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M12 L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l32 lab=vg}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 820 270 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l35 lab=vdd}
T {replica current, about 30 nA} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l36 lab=vg}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 lab=vg}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l38 lab=vm}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l39 lab=vss}
T {matches the follower M15} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M14 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l40 lab=vm}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=vm}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l42 lab=vm2}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l43 lab=vss}
T {four long devices in series set v_mid} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M16 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l44 lab=vm2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 lab=vm}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l46 lab=vm3}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l47 lab=vss}
T {W=0.5, W=0.42 has no valid bin at ss} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M15 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=vg}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 lab=v_mid}
C {devices/lab_pin.sym} 20 600 0 0 {name=l51 lab=vss}
T {follower, pulls C1 up fast} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M17 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l52 lab=v_mid}
C {devices/lab_pin.sym} 380 600 0 0 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 420 630 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l55 lab=vss}
T {follower sink, about 10 nA} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M19 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l200 lab=vm3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l201 lab=vm}
C {devices/lab_pin.sym} 820 630 0 0 {name=l202 lab=vm4}
C {devices/lab_pin.sym} 820 600 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M20 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l204 lab=vm4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l205 lab=vm}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l207 lab=vss}
T {lower part of the v_mid stack} 840 540 0 0 0.2 0.2 {}
