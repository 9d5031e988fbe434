v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=chop_in}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=p1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=p1b}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=chop}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=chop_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=clk_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {clock inverse} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=clk_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=m1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=clk_b}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {p1 waits for the delayed p2} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=p1_int}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=d2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=m1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=p1_int}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=clk_b}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=p1_int}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=d2}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=m2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {p2 waits for the delayed p1} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 lab=p2_int}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 lab=m2}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=p2_int}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=p2_int}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 300 0 0 {name=R1 L=560 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l41 lab=p1_int}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l42 lab=r1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l43 lab=vss}
T {RC sets the gap, about 8 ns at typical} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPD1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l44 lab=d1_b}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 lab=r1}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l47 lab=vdd}
T {L=0.5 for a sharper threshold than L=1: the gap follows vdd less, with about the same crowbar current} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MND1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l48 lab=d1_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=r1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l52 lab=d1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l53 lab=d1_b}
C {devices/lab_pin.sym} 420 570 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l56 lab=d1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l57 lab=d1_b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=R2 L=560 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l60 lab=p2_int}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l61 lab=r2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPD2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l63 lab=d2_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l64 lab=r2}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MND2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l67 lab=d2_b}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l68 lab=r2}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l71 lab=d2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l72 lab=d2_b}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l75 lab=d2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l76 lab=d2_b}
C {devices/lab_pin.sym} 420 930 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l79 lab=p1b}
C {devices/lab_pin.sym} 780 900 0 0 {name=l80 lab=p1_int}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 820 900 0 0 {name=l82 lab=vdd}
T {p1 and p1b one gate apart} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l83 lab=p1b}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l84 lab=p1_int}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l87 lab=p1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l88 lab=p1b}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l91 lab=p1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l92 lab=p1b}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l95 lab=p2_b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l96 lab=p2_int}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l99 lab=p2_b}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l100 lab=p2_int}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l103 lab=p2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l104 lab=p2_b}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l106 lab=vdd}
T {same depth as p1} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l107 lab=p2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l108 lab=p2_b}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l111 lab=chop_in_b}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l112 lab=chop_in}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l115 lab=chop_in_b}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l116 lab=chop_in}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 0 0 {name=R3 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l119 lab=chop_in}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l120 lab=r3}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l121 lab=vss}
T {shorter RC, a few ns of overlap} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MP6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l122 lab=late_b}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l123 lab=r3}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l125 lab=vdd}
T {long devices delay the break} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MN6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l126 lab=late_b}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l127 lab=r3}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l130 lab=late}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l131 lab=late_b}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l133 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l134 lab=late}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l135 lab=late_b}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MPA8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l138 lab=chop}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l139 lab=chop_in_b}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l141 lab=vdd}
T {chop rises at once and falls late} 2040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPB8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l142 lab=chop}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l143 lab=late_b}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNA8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l146 lab=chop}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l147 lab=chop_in_b}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l148 lab=m8}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MNB8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l150 lab=m8}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l151 lab=late_b}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPA9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l154 lab=chop_b}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l155 lab=chop_in}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l157 lab=vdd}
T {chop_b rises at once and falls late} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MPB9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l158 lab=chop_b}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l159 lab=late}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l161 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNA9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l162 lab=chop_b}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l163 lab=chop_in}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l164 lab=m9}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNB9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l166 lab=m9}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l167 lab=late}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l169 lab=vss}
