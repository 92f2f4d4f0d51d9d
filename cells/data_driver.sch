v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=data}
C {ipin.sym} -500 40 0 0 {name=p2 lab=test_en}
C {opin.sym} -500 80 0 0 {name=p3 lab=dp}
C {opin.sym} -500 120 0 0 {name=p4 lab=dn}
C {iopin.sym} -500 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=data}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=data_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {inverter for the dp side} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MIN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=data}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=data_b}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {inverter for the dp side} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MTP W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=data_t}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=data}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vdd}
T {always-on pass gate: matches the inverter delay on the dn side} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MTN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l14 lab=data_t}
C {lab_pin.sym} 20 410 0 1 {name=l15 lab=data}
C {lab_pin.sym} 20 380 0 1 {name=l16 lab=vss}
T {pass gate, n side} 40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MDPP2 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=test_en}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=dp_mid}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {series pull-up sized for equal rise and fall into the six pair gates} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MDPP1 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l21 lab=data_b}
C {lab_pin.sym} 620 150 0 1 {name=l22 lab=dp}
C {lab_pin.sym} 620 90 0 1 {name=l23 lab=dp_mid}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=vdd}
T {data input next to the output} 640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MDPN1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l25 lab=data_b}
C {lab_pin.sym} 620 230 0 1 {name=l26 lab=dp}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 260 0 1 {name=l28 lab=vss}
T {pull-down for about 0.8 pF of pair gates} 640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MDPN2 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 380 0 0 {name=l29 lab=test_en}
C {lab_pin.sym} 620 350 0 1 {name=l30 lab=dp}
C {lab_pin.sym} 620 410 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 380 0 1 {name=l32 lab=vss}
T {test_en forces both sides low} 640 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MDNP2 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=test_en}
C {lab_pin.sym} 1220 30 0 1 {name=l34 lab=dn_mid}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
T {series pull-up sized for equal rise and fall into the six pair gates} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MDNP1 W=32 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l37 lab=data_t}
C {lab_pin.sym} 1220 150 0 1 {name=l38 lab=dn}
C {lab_pin.sym} 1220 90 0 1 {name=l39 lab=dn_mid}
C {lab_pin.sym} 1220 120 0 1 {name=l40 lab=vdd}
T {data input next to the output} 1240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MDNN1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 260 0 0 {name=l41 lab=data_t}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=dn}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=vss}
T {pull-down for about 0.8 pF of pair gates} 1240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=MDNN2 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 380 0 0 {name=l45 lab=test_en}
C {lab_pin.sym} 1220 350 0 1 {name=l46 lab=dn}
C {lab_pin.sym} 1220 410 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 380 0 1 {name=l48 lab=vss}
T {test_en forces both sides low} 1240 370 0 0 0.2 0.2 {}
