v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sel}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vctrl}
C {opin.sym} -400 160 0 0 {name=p5 lab=y}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPEC W=6.4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=xpC}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {clk pull-up a fifth of a half-stage: only rising taps use it, and its copy loads every node} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPIC W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=xpC}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=y}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {clk pull-up, a fifth of a half-stage} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNIC W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=snC}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {clk pull-down as in a half-stage, so e0 falls like every edge} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNSC W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=snC}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as in a half-stage} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MTNC W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=vgc}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {passes vctrl while sel is low} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MTPC W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l21 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 270 0 1 {name=l23 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 420 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {passes vctrl while sel is low} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MNDC W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l25 sig_type=std_logic lab=vgc}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {holds the starving gate low while sel is high} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPEF W=32 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l30 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=xpF}
C {lab_pin.sym} 1220 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {feedback header, as in a half-stage; on while sel is high} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPIF W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=xpF}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 510 0 1 {name=l35 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {feedback input, as in a half-stage} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 480 0 0 {name=MNIF W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l37 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 480 0 0 {name=l38 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 510 0 1 {name=l39 sig_type=std_logic lab=snF}
C {lab_pin.sym} 420 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as in a half-stage} 460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=MNSF W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=snF}
C {lab_pin.sym} 780 480 0 0 {name=l42 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 820 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as in a half-stage} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MTNF W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l45 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 1180 480 0 0 {name=l46 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 510 0 1 {name=l47 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 480 0 1 {name=l48 sig_type=std_logic lab=vss}
T {passes vctrl while sel is high} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MTPF W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {passes vctrl while sel is high} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MNDF W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l53 sig_type=std_logic lab=vgf}
C {lab_pin.sym} 380 720 0 0 {name=l54 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 750 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 720 0 1 {name=l56 sig_type=std_logic lab=vss}
T {holds the starving gate low while sel is low} 460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 720 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 720 0 0 {name=l58 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 750 0 1 {name=l59 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 720 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {select inverter, static in each mode} 860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l61 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1180 720 0 0 {name=l62 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 750 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=l64 sig_type=std_logic lab=vss}
T {select inverter} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l65 sig_type=std_logic lab=fc}
C {lab_pin.sym} -20 960 0 0 {name=l66 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 990 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l68 sig_type=std_logic lab=vss}
T {grounds Cfb in pulse mode only} 60 1000 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cwy value=3f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l69 sig_type=std_logic lab=y}
C {lab_pin.sym} 0 1230 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=Cfb model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l71 sig_type=std_logic lab=fb}
C {lab_pin.sym} 400 1230 0 0 {name=l72 sig_type=std_logic lab=fc}
T {in pulse mode, stands in for the Miller charge of the disabled feedback branch} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=Cdec model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l73 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 1230 0 0 {name=l74 sig_type=std_logic lab=vss}
T {2 pF: holds vctrl against the kicks of a pulse, so pulse and ring mode see the same control} 860 1240 0 0 0.2 0.2 {}
T {Stage 0, one inverting half-stage. Two starved tri-state branches share y, clk while sel is low and the loop feedback while sel is high.} -400 -80 0 0 0.4 0.4 {}
