v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbias}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MREF W=1.48 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {one finger at 50 uA, 1/8 of a unit, trimmed to 1.48 um so a weight-1 lobe carries 8 mA at tt} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MSR1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=ref1}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=ref2}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {four switch fingers in series carry 1/8 of a unit current at 8 times its resistance, so the mirror sources sit at the same voltage} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 270 0 0 {name=MSR2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l10 lab=ref2}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=ref3}
C {lab_pin.sym} 20 270 0 1 {name=l12 lab=vss}
T {replica switch finger} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 390 0 0 {name=MSR3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 390 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l14 lab=ref3}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=ref4}
C {lab_pin.sym} 20 390 0 1 {name=l16 lab=vss}
T {replica switch finger} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=MSR4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 510 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l18 lab=ref4}
C {lab_pin.sym} 20 540 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l20 lab=vss}
T {replica switch finger} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=RF W=1 L=20 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l21 lab=iref}
C {lab_pin.sym} 300 30 0 1 {name=l22 lab=vbias}
T {keeps the diode node apart from the decoupled line} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MC[15:0] W=400 L=2 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l23 lab=vbias}
C {lab_pin.sym} 320 170 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 320 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l26 lab=vss}
T {gate decoupling, 16 x 400/2 um in 20 fingers, about 96 pF: holds the kick from the mirror gate charge near 5 mV; L=2 keeps the channel fast enough for a 119 ps pulse} 340 190 0 0 0.2 0.2 {}
