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
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbpc}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbnc}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=inp}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=inn}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=out}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=v_mid}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=bias_hi}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=hold}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=hold_b}
T {INPUT PAIR AND TAIL} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAIL L=16 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {about 33 nA for gm near 0.33 uS} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MINP L=5 W=7.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=fold_p}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=tail}
T {4 units of 37.5 um2 for a centroid} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MINN L=5 W=7.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=fold_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=tail}
T {150 um2 a side keeps the v_c pole far} 780 50 0 0 0.2 0.2 {}
T {SINK BIAS} -40 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MSREF L=16 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=vdd}
T {copy of the tail} -20 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MSD1 L=20 W=0.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 380 480 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 420 510 0 1 {name=l19 lab=nd1}
C {devices/lab_pin.sym} 420 480 0 1 {name=l20 lab=vss}
T {diode, 4/3 of a sink} 380 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MSD2 L=20 W=0.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l21 lab=nd1}
C {devices/lab_pin.sym} 780 480 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 820 510 0 1 {name=l23 lab=nd2}
C {devices/lab_pin.sym} 820 480 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MSD3 L=20 W=0.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l25 lab=nd2}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=MKP L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l31 lab=kick}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l32 lab=vdd}
T {detector load} 1580 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MKD L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l33 lab=kick}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l36 lab=vss}
T {detector, trips below the final nbias} 1980 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=MKF L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l38 lab=kick}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l39 lab=nbias}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l40 lab=vss}
T {follower lifts nbias at power-up} 2380 530 0 0 0.2 0.2 {}
T {FOLDING SINKS} -40 870 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MSP1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l41 lab=fold_p}
C {devices/lab_pin.sym} -20 960 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 20 990 0 1 {name=l43 lab=sp1}
C {devices/lab_pin.sym} 20 960 0 1 {name=l44 lab=vss}
T {1.5 half-tails, three high for a low gm/I} -20 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MSP2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l45 lab=sp1}
C {devices/lab_pin.sym} 380 960 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 420 990 0 1 {name=l47 lab=sp2}
C {devices/lab_pin.sym} 420 960 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MSP3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l49 lab=sp2}
C {devices/lab_pin.sym} 780 960 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 820 990 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 960 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MSN1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l53 lab=fold_n}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l55 lab=sn1}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MSN2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l57 lab=sn1}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l59 lab=sn2}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MSN3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l61 lab=sn2}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l64 lab=vss}
T {CASCODES AND LOAD MIRROR} -40 1350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNCP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l65 lab=mirror}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l67 lab=fold_p}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l68 lab=vss}
T {NMOS cascode} -20 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MNCN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l69 lab=drive}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l70 lab=vbnc}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l71 lab=fold_n}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l72 lab=vss}
T {NMOS cascode} 380 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1440 0 0 {name=MPCP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1410 0 1 {name=l73 lab=top_p}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l74 lab=vbpc}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l75 lab=mirror}
C {devices/lab_pin.sym} 820 1440 0 1 {name=l76 lab=vdd}
T {PMOS cascode} 780 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=MPCN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l77 lab=top_n}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l78 lab=vbpc}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l79 lab=drive}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l80 lab=vdd}
T {PMOS cascode} 1180 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1440 0 0 {name=MLP1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1410 0 1 {name=l81 lab=lp1}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l82 lab=mirror}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l83 lab=top_p}
C {devices/lab_pin.sym} 1620 1440 0 1 {name=l84 lab=vdd}
T {regular Vt for matching, two high} 1580 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1440 0 0 {name=MLP2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1410 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1980 1440 0 0 {name=l86 lab=mirror}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l87 lab=lp1}
C {devices/lab_pin.sym} 2020 1440 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=MLN1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1410 0 1 {name=l89 lab=ln1}
C {devices/lab_pin.sym} 2380 1440 0 0 {name=l90 lab=mirror}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l91 lab=top_n}
C {devices/lab_pin.sym} 2420 1440 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1440 0 0 {name=MLN2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1410 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2780 1440 0 0 {name=l94 lab=mirror}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l95 lab=ln1}
C {devices/lab_pin.sym} 2820 1440 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MHDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l97 lab=drive}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l98 lab=hold}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l99 lab=mirror}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l100 lab=vss}
T {drive on the mirror while hold, so both halves stay diode-loaded and nothing reaches C1 or v_mid on release} -20 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=MHDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l97b lab=drive}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l98b lab=hold_b}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l99b lab=mirror}
C {devices/lab_pin.sym} 420 1680 0 1 {name=l100b lab=vdd}
T {OUTPUT SWITCH, PRESET AND C1} -40 3030 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=MONN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l189 lab=drive}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l190 lab=hold_b}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l191 lab=out}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l192 lab=vss}
T {opens the output until ready. Minimum size: charge kicks v_ctrl on release} -20 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3120 0 0 {name=MONP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3090 0 1 {name=l193 lab=out}
C {devices/lab_pin.sym} 380 3120 0 0 {name=l194 lab=hold}
C {devices/lab_pin.sym} 420 3150 0 1 {name=l195 lab=drive}
C {devices/lab_pin.sym} 420 3120 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3120 0 0 {name=MPRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3090 0 1 {name=l197 lab=v_mid}
C {devices/lab_pin.sym} 780 3120 0 0 {name=l198 lab=hold}
C {devices/lab_pin.sym} 820 3150 0 1 {name=l199 lab=out}
C {devices/lab_pin.sym} 820 3120 0 1 {name=l200 lab=vss}
T {preset to v_mid. Minimum size: charge kicks v_mid, which sets the V-to-I too} 780 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3120 0 0 {name=MPRP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3090 0 1 {name=l201 lab=out}
C {devices/lab_pin.sym} 1180 3120 0 0 {name=l202 lab=hold_b}
C {devices/lab_pin.sym} 1220 3150 0 1 {name=l203 lab=v_mid}
C {devices/lab_pin.sym} 1220 3120 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3120 0 0 {name=C1A model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3090 0 0 {name=l205 lab=c1top}
C {devices/lab_pin.sym} 1600 3150 0 0 {name=l206 lab=vss}
T {C1, about 1.1 pF with C1B} 1580 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2000 3120 0 0 {name=C1B model=cap_mim_m3_2 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 3090 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2000 3150 0 0 {name=l208 lab=c1top}
T {stacked over C1A} 1980 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 3120 0 0 {name=RZ L=3300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 3090 0 0 {name=l209 lab=out}
C {devices/lab_pin.sym} 2400 3150 0 0 {name=l210 lab=c1top}
C {devices/lab_pin.sym} 2380 3120 0 0 {name=l211 lab=vss}
T {about 3 Mohm: R_z C1 near the v_sc pole of about three clk periods; high_po like R1, so the zero follows the corner as the pole does} 2380 3170 0 0 0.2 0.2 {}
