v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vsp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vsn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=hold}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=clk_ring}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=a1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vsp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {starving device, unit of M7} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=n2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=a1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {minimum size for low node charge} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=n2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=b1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNS1 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=b1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vsn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {starving device, unit of M9} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPS2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=a2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vsp}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=n3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 lab=a2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=n3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=b2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNS2 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=b2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=vsn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPS3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 lab=a3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=vsp}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 lab=n4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=n3}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 lab=a3}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 lab=n4}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=n3}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=b3}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNS3 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 lab=b3}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=vsn}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPS4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=a4}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=vsp}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l53 lab=n5}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=n4}
C {devices/lab_pin.sym} 420 570 0 0 {name=l55 lab=a4}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=n5}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=n4}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=b4}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNS4 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=b4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=vsn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPS5 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l65 lab=a5}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=vsp}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=n5}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l71 lab=a5}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=n1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=n5}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=b5}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNS5 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l77 lab=b5}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=vsn}
C {devices/lab_pin.sym} 420 930 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MPS6 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l81 lab=ta}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=vsp}
C {devices/lab_pin.sym} 820 870 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 lab=vdd}
T {output gates starved at twice the ring current} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l85 lab=gp}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=n3}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l87 lab=ta}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 lab=vdd}
T {NAND of n3 and n5} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l89 lab=gp}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=n5}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l91 lab=ta}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l93 lab=gp}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=n3}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l95 lab=ma}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=ma}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=n5}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=ba}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNS6 L=2 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 lab=ba}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=vsn}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPS7 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l105 lab=to}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=vsp}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l109 lab=mo}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=n3}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l111 lab=to}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vdd}
T {NOR of n3 and n5} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l113 lab=gn}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 lab=n5}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l115 lab=mo}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l117 lab=gn}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 lab=n3}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l119 lab=bo}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l121 lab=gn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=n5}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l123 lab=bo}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNS7 L=2 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l125 lab=bo}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 lab=vsn}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l129 lab=clk_ring}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l130 lab=gp}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l132 lab=vdd}
T {gp and gn never conduct together} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l133 lab=clk_ring}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 lab=gn}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MKICK L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 0 {name=l137 lab=n1}
C {devices/lab_pin.sym} -220 400 0 0 {name=l138 lab=hold}
C {devices/lab_pin.sym} -180 430 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} -180 400 0 0 {name=l140 lab=vss}
T {holds n1 low while hold, so the ring starts from a defined state at release, never from its metastable operating point} -140 420 0 0 0.15 0.15 {}
