v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=iref}
C {opin.sym} -500 40 0 0 {name=p2 lab=vbias}
C {iopin.sym} -500 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -480 0 0 {name=MREF1 W=1.78 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -510 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=ref_mid}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=vss}
T {reference, four narrow fingers as two parallel pairs in series for 1/8 of a 12 um mirror finger at 50 uA. Four times the area of one finger halves the common error of every lobe (3.6 % at one sigma with one finger), and the ratio to a mirror finger moves 0.5 % over the corners. Width trimmed for the bin to give 8 mA at weight 1. Diode-connected, because the lobe tail at ff_hot lies above vbias, where no pair replica in series could hold the drain} 40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -360 0 0 {name=MREF2 W=1.78 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 20 -390 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=ref_mid}
C {lab_pin.sym} 20 -360 0 1 {name=l8 lab=vss}
T {reference finger, upper pair} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=MREF3 W=1.78 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 20 -270 0 1 {name=l10 lab=ref_mid}
C {lab_pin.sym} 20 -210 0 1 {name=l11 lab=sw0}
C {lab_pin.sym} 20 -240 0 1 {name=l12 lab=vss}
T {reference finger, lower pair} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=MREF4 W=1.78 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 20 -150 0 1 {name=l14 lab=ref_mid}
C {lab_pin.sym} 20 -90 0 1 {name=l15 lab=sw0}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=vss}
T {reference finger, lower pair} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MSW1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l18 lab=sw0}
C {lab_pin.sym} 20 180 0 1 {name=l19 lab=sw1}
C {lab_pin.sym} 20 150 0 1 {name=l20 lab=vss}
T {the lobe's 10 um tail-switch finger, twenty in series at 1/20 of its 1 mA, so the reference source sits at the lobe's foot voltage} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 270 0 0 {name=MSW2 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l22 lab=sw1}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=sw2}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=vss}
T {switch replica finger} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=MSW3 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 390 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l26 lab=sw2}
C {lab_pin.sym} 20 420 0 1 {name=l27 lab=sw3}
C {lab_pin.sym} 20 390 0 1 {name=l28 lab=vss}
T {switch replica finger} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=MSW4 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 510 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l30 lab=sw3}
C {lab_pin.sym} 20 540 0 1 {name=l31 lab=sw4}
C {lab_pin.sym} 20 510 0 1 {name=l32 lab=vss}
T {switch replica finger} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 630 0 0 {name=MSW5 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=sw4}
C {lab_pin.sym} 20 660 0 1 {name=l35 lab=sw5}
C {lab_pin.sym} 20 630 0 1 {name=l36 lab=vss}
T {switch replica finger} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MSW6 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 720 0 1 {name=l38 lab=sw5}
C {lab_pin.sym} 20 780 0 1 {name=l39 lab=sw6}
C {lab_pin.sym} 20 750 0 1 {name=l40 lab=vss}
T {switch replica finger} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 870 0 0 {name=MSW7 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 870 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l42 lab=sw6}
C {lab_pin.sym} 20 900 0 1 {name=l43 lab=sw7}
C {lab_pin.sym} 20 870 0 1 {name=l44 lab=vss}
T {switch replica finger} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 990 0 0 {name=MSW8 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 990 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l46 lab=sw7}
C {lab_pin.sym} 20 1020 0 1 {name=l47 lab=sw8}
C {lab_pin.sym} 20 990 0 1 {name=l48 lab=vss}
T {switch replica finger} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1110 0 0 {name=MSW9 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1110 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 1080 0 1 {name=l50 lab=sw8}
C {lab_pin.sym} 20 1140 0 1 {name=l51 lab=sw9}
C {lab_pin.sym} 20 1110 0 1 {name=l52 lab=vss}
T {switch replica finger} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1230 0 0 {name=MSW10 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l54 lab=sw9}
C {lab_pin.sym} 20 1260 0 1 {name=l55 lab=sw10}
C {lab_pin.sym} 20 1230 0 1 {name=l56 lab=vss}
T {switch replica finger} 40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MSW11 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1350 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l58 lab=sw10}
C {lab_pin.sym} 20 1380 0 1 {name=l59 lab=sw11}
C {lab_pin.sym} 20 1350 0 1 {name=l60 lab=vss}
T {switch replica finger} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1470 0 0 {name=MSW12 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l62 lab=sw11}
C {lab_pin.sym} 20 1500 0 1 {name=l63 lab=sw12}
C {lab_pin.sym} 20 1470 0 1 {name=l64 lab=vss}
T {switch replica finger} 40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1590 0 0 {name=MSW13 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1590 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l66 lab=sw12}
C {lab_pin.sym} 20 1620 0 1 {name=l67 lab=sw13}
C {lab_pin.sym} 20 1590 0 1 {name=l68 lab=vss}
T {switch replica finger} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1710 0 0 {name=MSW14 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1710 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 1680 0 1 {name=l70 lab=sw13}
C {lab_pin.sym} 20 1740 0 1 {name=l71 lab=sw14}
C {lab_pin.sym} 20 1710 0 1 {name=l72 lab=vss}
T {switch replica finger} 40 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1830 0 0 {name=MSW15 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1830 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l74 lab=sw14}
C {lab_pin.sym} 20 1860 0 1 {name=l75 lab=sw15}
C {lab_pin.sym} 20 1830 0 1 {name=l76 lab=vss}
T {switch replica finger} 40 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1950 0 0 {name=MSW16 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1950 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l78 lab=sw15}
C {lab_pin.sym} 20 1980 0 1 {name=l79 lab=sw16}
C {lab_pin.sym} 20 1950 0 1 {name=l80 lab=vss}
T {switch replica finger} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2070 0 0 {name=MSW17 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2070 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 2040 0 1 {name=l82 lab=sw16}
C {lab_pin.sym} 20 2100 0 1 {name=l83 lab=sw17}
C {lab_pin.sym} 20 2070 0 1 {name=l84 lab=vss}
T {switch replica finger} 40 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2190 0 0 {name=MSW18 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2190 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l86 lab=sw17}
C {lab_pin.sym} 20 2220 0 1 {name=l87 lab=sw18}
C {lab_pin.sym} 20 2190 0 1 {name=l88 lab=vss}
T {switch replica finger} 40 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2310 0 0 {name=MSW19 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2310 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 20 2280 0 1 {name=l90 lab=sw18}
C {lab_pin.sym} 20 2340 0 1 {name=l91 lab=sw19}
C {lab_pin.sym} 20 2310 0 1 {name=l92 lab=vss}
T {switch replica finger} 40 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2430 0 0 {name=MSW20 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2430 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l94 lab=sw19}
C {lab_pin.sym} 20 2460 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 2430 0 1 {name=l96 lab=vss}
T {switch replica finger} 40 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 400 0 0 0 {name=RF W=1 L=20 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l97 lab=iref}
C {lab_pin.sym} 400 30 0 1 {name=l98 lab=vbias}
T {keeps the diode node apart from the decoupled line} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MC[23:0] W=400 L=2 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l99 lab=vbias}
C {lab_pin.sym} 420 170 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l102 lab=vss}
T {decoupling, 24 x 400/2 um in 20 fingers, about 144 pF. The mirror gates kick vbias by 3.8 mV at ff_hot, against 5.7 mV with 16 devices. L = 1 at the same area gained only 2 %} 440 190 0 0 0.2 0.2 {}
