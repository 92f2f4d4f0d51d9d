v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {opin.sym} -400 80 0 0 {name=p3 lab=p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPU W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ends the pulse as b falls; against MNP it sets the width} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNP W=4.8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=z}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt pass, starts the pulse as a falls; 0.6 of MPU keeps the tap load small} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPK W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=zb}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=z}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {weak keeper: restores the VDD - Vtn rest level and loses to MNP} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=z}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {fanout 2: zb must swing within one pulse at ss_cold} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MN1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=zb}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {half of MP1} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MP2 W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=zb}
C {lab_pin.sym} 420 270 0 1 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {fanout 2.5} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 240 0 0 {name=MN2 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=zb}
C {lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half of MP2} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MP3 W=48 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=p}
C {lab_pin.sym} 1220 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {fanout 2.5 into tail switches of 40 to 80 um, which then move the edges by a few ps} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MN3 W=26 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=p}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 510 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.54 of MP3: ends the pulse; its share centres the width over the corners} 60 520 0 0 0.2 0.2 {}
C {capa.sym} 0 720 0 0 {name=Cwz value=6f m=1}
C {lab_pin.sym} 0 690 0 0 {name=l37 sig_type=std_logic lab=z}
C {lab_pin.sym} 0 750 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire estimate after compaction} 60 760 0 0 0.2 0.2 {}
C {capa.sym} 400 720 0 0 {name=Cwzb value=6f m=1}
C {lab_pin.sym} 400 690 0 0 {name=l39 sig_type=std_logic lab=zb}
C {lab_pin.sym} 400 750 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire estimate after compaction} 460 760 0 0 0.2 0.2 {}
C {capa.sym} 800 720 0 0 {name=Cwpb value=8f m=1}
C {lab_pin.sym} 800 690 0 0 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 750 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire estimate after compaction} 860 760 0 0 0.2 0.2 {}
C {capa.sym} 1200 720 0 0 {name=Cwp value=20f m=1}
C {lab_pin.sym} 1200 690 0 0 {name=l43 sig_type=std_logic lab=p}
C {lab_pin.sym} 1200 750 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wire estimate to the tail switch, equal for every lobe} 1260 760 0 0 0.2 0.2 {}
T {Edge combiner on falling taps: z = a or not b, so p = b and not a, high from the fall of a to the fall of b.} -400 -80 0 0 0.4 0.4 {}
