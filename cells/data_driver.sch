v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=data}
C {ipin.sym} -500 40 0 0 {name=p2 lab=hold}
C {opin.sym} -500 80 0 0 {name=p3 lab=dp}
C {opin.sym} -500 120 0 0 {name=p4 lab=dn}
C {iopin.sym} -500 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSPP W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=data_t}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=data}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {always-on transmission gate, sized so that data_t arrives with data_b at every corner} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MSPN W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=data_t}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=data}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {transmission gate, n side, trimmed with MSPP} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MSIP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=data}
C {lab_pin.sym} 20 210 0 1 {name=l10 lab=data_b}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vdd}
T {input inverter, small load on the kit buffer} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MSIN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=data}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=data_b}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
T {input inverter} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MHBP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 20 450 0 1 {name=l18 lab=hold_b}
C {lab_pin.sym} 20 510 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vdd}
T {hold inverter, minimum, static in operation} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MHBN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 20 570 0 1 {name=l22 lab=hold_b}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
T {hold inverter, minimum} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MMPP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=data_t}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=mid_p}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vdd}
T {mid_p is not data, fanout of two into the gate stage} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MMPN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l29 lab=data_t}
C {lab_pin.sym} 620 90 0 1 {name=l30 lab=mid_p}
C {lab_pin.sym} 620 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l32 lab=vss}
T {mid_p inverter} 640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=MMNP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 240 0 0 {name=l33 lab=data_b}
C {lab_pin.sym} 620 210 0 1 {name=l34 lab=mid_n}
C {lab_pin.sym} 620 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l36 lab=vdd}
T {mid_n is data, same as mid_p} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MMNN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 360 0 0 {name=l37 lab=data_b}
C {lab_pin.sym} 620 330 0 1 {name=l38 lab=mid_n}
C {lab_pin.sym} 620 390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 360 0 1 {name=l40 lab=vss}
T {mid_n inverter} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MLPP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 480 0 0 {name=l41 lab=mid_n}
C {lab_pin.sym} 620 450 0 1 {name=l42 lab=mid_p}
C {lab_pin.sym} 620 510 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 480 0 1 {name=l44 lab=vdd}
T {cross-coupled pair at half the mid inverters, pulls mid_p and mid_n through their crossing together} 640 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MLPN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l45 lab=mid_n}
C {lab_pin.sym} 620 570 0 1 {name=l46 lab=mid_p}
C {lab_pin.sym} 620 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l48 lab=vss}
T {cross-coupled pair} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=MLNP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 720 0 0 {name=l49 lab=mid_p}
C {lab_pin.sym} 620 690 0 1 {name=l50 lab=mid_n}
C {lab_pin.sym} 620 750 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 720 0 1 {name=l52 lab=vdd}
T {cross-coupled pair} 640 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 840 0 0 {name=MLNN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 840 0 0 {name=l53 lab=mid_p}
C {lab_pin.sym} 620 810 0 1 {name=l54 lab=mid_n}
C {lab_pin.sym} 620 870 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 840 0 1 {name=l56 lab=vss}
T {cross-coupled pair} 640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPGP1 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l57 lab=mid_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l58 lab=gate_p}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=vdd}
T {NAND with hold_b, fanout near eight like the output stage. Each path then holds one rising and one falling edge of equal delay, which cancels the corners' n to p ratio} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MPGP2 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l61 lab=hold_b}
C {lab_pin.sym} 1220 90 0 1 {name=l62 lab=gate_p}
C {lab_pin.sym} 1220 150 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 120 0 1 {name=l64 lab=vdd}
T {hold_b pull-up} 1240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MPGN1 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l65 lab=mid_n}
C {lab_pin.sym} 1220 210 0 1 {name=l66 lab=gate_p}
C {lab_pin.sym} 1220 270 0 1 {name=l67 lab=gate_p_s}
C {lab_pin.sym} 1220 240 0 1 {name=l68 lab=vss}
T {two in series at half the pull-up, data input at the output} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MPGN2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 360 0 0 {name=l69 lab=hold_b}
C {lab_pin.sym} 1220 330 0 1 {name=l70 lab=gate_p_s}
C {lab_pin.sym} 1220 390 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 360 0 1 {name=l72 lab=vss}
T {hold_b pull-down, static} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MPOP W=104 L=0.15 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 480 0 0 {name=l73 lab=gate_p}
C {lab_pin.sym} 1220 450 0 1 {name=l74 lab=dp}
C {lab_pin.sym} 1220 510 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 480 0 1 {name=l76 lab=vdd}
T {output inverter into about 0.8 pF of pair gates and wire, edges near 70 ps at tt} 1240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MPON W=26 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=gate_p}
C {lab_pin.sym} 1220 570 0 1 {name=l78 lab=dp}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=vss}
T {output pull-down, a quarter of the pull-up for equal rise and fall} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MNGP1 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l81 lab=mid_p}
C {lab_pin.sym} 1820 -30 0 1 {name=l82 lab=gate_n}
C {lab_pin.sym} 1820 30 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l84 lab=vdd}
T {same as the dp side} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 120 0 0 {name=MNGP2 W=16 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 120 0 0 {name=l85 lab=hold_b}
C {lab_pin.sym} 1820 90 0 1 {name=l86 lab=gate_n}
C {lab_pin.sym} 1820 150 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 120 0 1 {name=l88 lab=vdd}
T {hold_b pull-up} 1840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MNGN1 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 240 0 0 {name=l89 lab=mid_p}
C {lab_pin.sym} 1820 210 0 1 {name=l90 lab=gate_n}
C {lab_pin.sym} 1820 270 0 1 {name=l91 lab=gate_n_s}
C {lab_pin.sym} 1820 240 0 1 {name=l92 lab=vss}
T {two in series at half the pull-up, data input at the output} 1840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MNGN2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 360 0 0 {name=l93 lab=hold_b}
C {lab_pin.sym} 1820 330 0 1 {name=l94 lab=gate_n_s}
C {lab_pin.sym} 1820 390 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1820 360 0 1 {name=l96 lab=vss}
T {hold_b pull-down, static} 1840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MNOP W=104 L=0.15 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 480 0 0 {name=l97 lab=gate_n}
C {lab_pin.sym} 1820 450 0 1 {name=l98 lab=dn}
C {lab_pin.sym} 1820 510 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1820 480 0 1 {name=l100 lab=vdd}
T {same as the dp side} 1840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNON W=26 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l101 lab=gate_n}
C {lab_pin.sym} 1820 570 0 1 {name=l102 lab=dn}
C {lab_pin.sym} 1820 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l104 lab=vss}
T {output pull-down, a quarter of the pull-up for equal rise and fall} 1840 590 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=Cwdp value=40f m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l105 lab=dp}
C {lab_pin.sym} 1200 830 0 1 {name=l106 lab=vss}
T {wire estimate to the lobe row} 1260 840 0 0 0.2 0.2 {}
C {capa.sym} 1800 800 0 0 {name=Cwdn value=40f m=1}
C {lab_pin.sym} 1800 770 0 1 {name=l107 lab=dn}
C {lab_pin.sym} 1800 830 0 1 {name=l108 lab=vss}
T {wire estimate, equal to dp} 1860 840 0 0 0.2 0.2 {}
