v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pn}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 200 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 240 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MP W=80 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {lvt, ten 8 um fingers: the tail stays near 0.49 V at ss_cold at 9 mA, and the narrow pair keeps its drains light on the output nodes. Ten fingers let the lighter lobes scale by whole fingers} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN W=80 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {same as MP, so both data signs see the same pair} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MM W=240 L=0.25 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=vbias}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {12/0.25 fingers, 20 for weight 1, so the weights are finger counts of one unit; the reference leg uses the same length} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MS W=80 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=pn}
C {lab_pin.sym} 20 420 0 1 {name=l14 lab=foot}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {ten 8 um fingers: about 100 mV at 9 mA with a small gate for the pulse buffer} 40 440 0 0 0.2 0.2 {}
