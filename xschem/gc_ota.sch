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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAIL L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail about 36 nA from vbp: halves gm so the loop crosses near 10 kHz} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MINP L=20 W=7 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=fold_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=tail}
T {pair area for sigma(Vos) below 0.9 mV} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MINN L=20 W=7 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=fold_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=tail}
T {well on the common source} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MSREF L=20 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 20 210 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vdd}
T {100 nA into the sink diode: four times the sinks' density would hold nbias, and a slow nbias drifts the offset} -20 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MSD1 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 20 510 0 1 {name=l19 lab=nd1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 lab=vss}
T {sink diode, eight in series, four times wider than a sink column so nbias settles in under 20 us} -20 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MSP1 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 1 {name=l21 lab=fold_p}
C {devices/lab_pin.sym} 380 480 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 420 510 0 1 {name=l23 lab=sp1}
C {devices/lab_pin.sym} 420 480 0 1 {name=l24 lab=vss}
T {sinks at twice the diode, long for a low gm/I} 380 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MSN1 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l25 lab=fold_n}
C {devices/lab_pin.sym} 780 480 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 820 510 0 1 {name=l27 lab=sn1}
C {devices/lab_pin.sym} 820 480 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MSD2 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l29 lab=nd1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 20 750 0 1 {name=l31 lab=nd2}
C {devices/lab_pin.sym} 20 720 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MSP2 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l33 lab=sp1}
C {devices/lab_pin.sym} 380 720 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 420 750 0 1 {name=l35 lab=sp2}
C {devices/lab_pin.sym} 420 720 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MSN2 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 1 {name=l37 lab=sn1}
C {devices/lab_pin.sym} 780 720 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 820 750 0 1 {name=l39 lab=sn2}
C {devices/lab_pin.sym} 820 720 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MSD3 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l41 lab=nd2}
C {devices/lab_pin.sym} -20 960 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 20 990 0 1 {name=l43 lab=nd3}
C {devices/lab_pin.sym} 20 960 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MSP3 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l45 lab=sp2}
C {devices/lab_pin.sym} 380 960 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 420 990 0 1 {name=l47 lab=sp3}
C {devices/lab_pin.sym} 420 960 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MSN3 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l49 lab=sn2}
C {devices/lab_pin.sym} 780 960 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 820 990 0 1 {name=l51 lab=sn3}
C {devices/lab_pin.sym} 820 960 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSD4 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l53 lab=nd3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l55 lab=nd4}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MSP4 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l57 lab=sp3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l59 lab=sp4}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSN4 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l61 lab=sn3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l63 lab=sn4}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MSD5 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l65 lab=nd4}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l67 lab=nd5}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MSP5 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l69 lab=sp4}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l70 lab=nbias}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l71 lab=sp5}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=MSN5 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1410 0 1 {name=l73 lab=sn4}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l74 lab=nbias}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l75 lab=sn5}
C {devices/lab_pin.sym} 820 1440 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MSD6 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l77 lab=nd5}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l79 lab=nd6}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1680 0 0 {name=MSP6 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1650 0 1 {name=l81 lab=sp5}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l82 lab=nbias}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l83 lab=sp6}
C {devices/lab_pin.sym} 420 1680 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1680 0 0 {name=MSN6 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1650 0 1 {name=l85 lab=sn5}
C {devices/lab_pin.sym} 780 1680 0 0 {name=l86 lab=nbias}
C {devices/lab_pin.sym} 820 1710 0 1 {name=l87 lab=sn6}
C {devices/lab_pin.sym} 820 1680 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MSD7 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l89 lab=nd6}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l90 lab=nbias}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l91 lab=nd7}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MSP7 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 1 {name=l93 lab=sp6}
C {devices/lab_pin.sym} 380 1920 0 0 {name=l94 lab=nbias}
C {devices/lab_pin.sym} 420 1950 0 1 {name=l95 lab=sp7}
C {devices/lab_pin.sym} 420 1920 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1920 0 0 {name=MSN7 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1890 0 1 {name=l97 lab=sn6}
C {devices/lab_pin.sym} 780 1920 0 0 {name=l98 lab=nbias}
C {devices/lab_pin.sym} 820 1950 0 1 {name=l99 lab=sn7}
C {devices/lab_pin.sym} 820 1920 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MSD8 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l101 lab=nd7}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l102 lab=nbias}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=MSP8 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l105 lab=sp7}
C {devices/lab_pin.sym} 380 2160 0 0 {name=l106 lab=nbias}
C {devices/lab_pin.sym} 420 2190 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 2160 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2160 0 0 {name=MSN8 L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l109 lab=sn7}
C {devices/lab_pin.sym} 780 2160 0 0 {name=l110 lab=nbias}
C {devices/lab_pin.sym} 820 2190 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 820 2160 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MNCP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l113 lab=mirror}
C {devices/lab_pin.sym} 380 240 0 0 {name=l114 lab=vbnc}
C {devices/lab_pin.sym} 420 270 0 1 {name=l115 lab=fold_p}
C {devices/lab_pin.sym} 420 240 0 1 {name=l116 lab=vss}
T {NMOS cascode} 380 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MNCN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l117 lab=drive}
C {devices/lab_pin.sym} 780 240 0 0 {name=l118 lab=vbnc}
C {devices/lab_pin.sym} 820 270 0 1 {name=l119 lab=fold_n}
C {devices/lab_pin.sym} 820 240 0 1 {name=l120 lab=vss}
T {NMOS cascode} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MPCP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l121 lab=mirror}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l122 lab=vbpc}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l123 lab=top_p}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l124 lab=vdd}
T {PMOS cascode} 380 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -240 0 0 {name=MPCN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l125 lab=drive}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l126 lab=vbpc}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l127 lab=top_n}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l128 lab=vdd}
T {PMOS cascode} 780 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -480 0 0 {name=MLP1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l129 lab=top_p}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l130 lab=mirror}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l131 lab=lp1}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l132 lab=vdd}
T {lvt load mirror for headroom, three in series for matching} 380 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -480 0 0 {name=MLN1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l133 lab=top_n}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l134 lab=mirror}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l135 lab=ln1}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -720 0 0 {name=MLP2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -690 0 1 {name=l137 lab=lp1}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l138 lab=mirror}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l139 lab=lp2}
C {devices/lab_pin.sym} 420 -720 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -720 0 0 {name=MLN2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -690 0 1 {name=l141 lab=ln1}
C {devices/lab_pin.sym} 780 -720 0 0 {name=l142 lab=mirror}
C {devices/lab_pin.sym} 820 -750 0 1 {name=l143 lab=ln2}
C {devices/lab_pin.sym} 820 -720 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -960 0 0 {name=MLP3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l145 lab=lp2}
C {devices/lab_pin.sym} 380 -960 0 0 {name=l146 lab=mirror}
C {devices/lab_pin.sym} 420 -990 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 420 -960 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -960 0 0 {name=MLN3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l149 lab=ln2}
C {devices/lab_pin.sym} 780 -960 0 0 {name=l150 lab=mirror}
C {devices/lab_pin.sym} 820 -990 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 820 -960 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=MBIP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l153 lab=bias_lo}
C {devices/lab_pin.sym} 1580 -480 0 0 {name=l154 lab=bias_hi}
C {devices/lab_pin.sym} 1620 -510 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l156 lab=vdd}
T {bias_hi inverter} 1580 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -240 0 0 {name=MBIN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l157 lab=bias_lo}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l158 lab=bias_hi}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l160 lab=vss}
T {bias_hi inverter} 1580 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -480 0 0 {name=MUSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -450 0 1 {name=l161 lab=up_en}
C {devices/lab_pin.sym} 1980 -480 0 0 {name=l162 lab=bias_lo}
C {devices/lab_pin.sym} 2020 -510 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2020 -480 0 1 {name=l164 lab=vdd}
T {on while bias_hi} 1980 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -240 0 0 {name=MUTAIL L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l165 lab=up_tail}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l166 lab=vbp}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l167 lab=up_en}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l168 lab=vdd}
T {100 nA} 1980 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MUS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l169 lab=up_mir}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l170 lab=inn}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l171 lab=up_tail}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l172 lab=up_tail}
T {small side, the pull-up} 1980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=MUMD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l173 lab=up_mir}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l174 lab=up_mir}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2020 240 0 1 {name=l176 lab=vss}
T {pull-up mirror} 1980 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=MUMO L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l177 lab=up_pmir}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l178 lab=up_mir}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2420 240 0 1 {name=l180 lab=vss}
T {pull-up mirror} 2380 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -480 0 0 {name=MUPD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l181 lab=up_pmir}
C {devices/lab_pin.sym} 2380 -480 0 0 {name=l182 lab=up_pmir}
C {devices/lab_pin.sym} 2420 -510 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l184 lab=vdd}
T {own mirror keeps wake current out of the load mirror} 2380 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -240 0 0 {name=MUPO L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -210 0 1 {name=l185 lab=drive}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l186 lab=up_pmir}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l188 lab=vdd}
T {pushes into the output} 2380 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MUB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l190 lab=inp}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l191 lab=up_tail}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l192 lab=up_tail}
T {8x wider, takes the current near balance} 2380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -480 0 0 {name=MDSW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -450 0 1 {name=l193 lab=down_en}
C {devices/lab_pin.sym} 2780 -480 0 0 {name=l194 lab=bias_lo}
C {devices/lab_pin.sym} 2820 -510 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2820 -480 0 1 {name=l196 lab=vdd}
T {on while bias_hi} 2780 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -240 0 0 {name=MDTAIL L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -210 0 1 {name=l197 lab=down_tail}
C {devices/lab_pin.sym} 2780 -240 0 0 {name=l198 lab=vbp}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l199 lab=down_en}
C {devices/lab_pin.sym} 2820 -240 0 1 {name=l200 lab=vdd}
T {100 nA} 2780 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MDS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l201 lab=down_mir}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l202 lab=inp}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l203 lab=down_tail}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l204 lab=down_tail}
T {small side pulls the output down} 2780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MDB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l206 lab=inn}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l207 lab=down_tail}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l208 lab=down_tail}
T {8x wider} 3180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 240 0 0 {name=MDMD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l209 lab=down_mir}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l210 lab=down_mir}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 2820 240 0 1 {name=l212 lab=vss}
T {pull-down mirror} 2780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 240 0 0 {name=MDMO L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 210 0 1 {name=l213 lab=drive}
C {devices/lab_pin.sym} 3180 240 0 0 {name=l214 lab=down_mir}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 3220 240 0 1 {name=l216 lab=vss}
T {pull-down mirror} 3180 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MONN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l217 lab=drive}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l218 lab=hold_b}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l219 lab=out}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l220 lab=vss}
T {opens the output while hold} 1580 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=MONP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l221 lab=drive}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l222 lab=hold}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l223 lab=out}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l224 lab=vdd}
T {opens the output while hold} 1580 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=MPRN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l225 lab=v_mid}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l226 lab=hold}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l227 lab=out}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l228 lab=vss}
T {preset to v_mid} 1980 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 960 0 0 {name=MPRP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l229 lab=v_mid}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l230 lab=hold_b}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l231 lab=out}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l232 lab=vdd}
T {preset to v_mid} 1980 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 960 0 0 {name=C1A model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l233 lab=out}
C {devices/lab_pin.sym} 2400 990 0 0 {name=l234 lab=vss}
T {C1, top plate on out} 2380 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2800 960 0 0 {name=C1B model=cap_mim_m3_2 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2800 990 0 0 {name=l236 lab=out}
T {stacked over C1A, bottom plate on out} 2780 1010 0 0 0.2 0.2 {}
T {Input pair and tail} -40 -90 0 0 0.4 0.4 {}
T {Folding sinks} -40 150 0 0 0.4 0.4 {}
T {Cascodes and load mirror} 360 -1050 0 0 0.4 0.4 {}
T {Wake slew pairs (bias_hi)} 1560 -570 0 0 0.4 0.4 {}
T {Output switch, preset and C1} 1560 630 0 0 0.4 0.4 {}
