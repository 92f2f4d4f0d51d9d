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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MP W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {lvt, two 8 um fingers. Every lobe cell is the weight-1 cell scaled by its finger counts, so each tail node's capacitance, which shapes the lobe's edges, scales with the weight too} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {same as MP, so both data signs see the same pair} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MM W=48 L=0.25 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=vbias}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {four 12/0.25 fingers against 20 in lobe_centre, weight 0.2. The 0.2, 0.6, 1 taper keeps random BPSK under the FCC indoor mask from 0.96 to 1.61 GHz, where 0.5, 0.85, 1 passed only below 8 Mpulse/s} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MS W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=pn}
C {lab_pin.sym} 20 420 0 1 {name=l14 lab=foot}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {two 8 um fingers, the weight-1 switch scaled by 0.2} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MD W=64 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l17 lab=pn}
C {lab_pin.sym} 20 570 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {gate-only dummy, eight 8 um fingers, so pn carries 80 um of switch gate as in lobe_centre and every combiner sees the same load} 40 590 0 0 0.2 0.2 {}
