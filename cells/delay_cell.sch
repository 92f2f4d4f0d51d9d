v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vctrl}
C {opin.sym} -400 80 0 0 {name=p3 lab=y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE1 W=32 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {header, three times MPI so that it costs the rise little; tied on} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI1 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {unstarved rise, sized for the stage delay at ss_cold} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNI1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lvt for the starved fall at ss_cold; nf 2 halves its drain} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNS1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lvt, wide enough that 119 ps is reached at ss_cold} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MTN1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=vg1}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {gate switch, tied on, as in stage 0} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MTP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l21 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 270 0 1 {name=l23 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 420 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {gate switch, tied on} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MND1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l25 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {gate clamp, tied off, as in stage 0} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPED1 W=6.4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=xpD1}
C {lab_pin.sym} 1220 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {off: copy of the disabled clk branch of stage 0} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPID1 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=xpD1}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {copy of the clk branch input, low as clk in ring mode} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 480 0 0 {name=MNID1 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 480 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 510 0 1 {name=l39 sig_type=std_logic lab=snD1}
C {lab_pin.sym} 420 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {copy of the clk branch input, off with clk low} 460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=MNSD1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=snD1}
C {lab_pin.sym} 780 480 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {off: copy of the disabled clk branch} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MPE2 W=32 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 510 0 1 {name=l47 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 1220 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {same as the first half-stage} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPI2 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 sig_type=std_logic lab=xp2}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {same as the first half-stage} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 720 0 0 {name=MNI2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l53 sig_type=std_logic lab=y}
C {lab_pin.sym} 380 720 0 0 {name=l54 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 750 0 1 {name=l55 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 420 720 0 1 {name=l56 sig_type=std_logic lab=vss}
T {same as the first half-stage} 460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 720 0 0 {name=MNS2 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l57 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 780 720 0 0 {name=l58 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 820 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 720 0 1 {name=l60 sig_type=std_logic lab=vss}
T {same as the first half-stage} 860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MTN2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l61 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1180 720 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 750 0 1 {name=l63 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 720 0 1 {name=l64 sig_type=std_logic lab=vss}
T {same as the first half-stage} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MTP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l65 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 960 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 990 0 1 {name=l67 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 20 960 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {same as the first half-stage} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MND2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l69 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 380 960 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 990 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 960 0 1 {name=l72 sig_type=std_logic lab=vss}
T {same as the first half-stage} 460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=MPED2 W=6.4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 990 0 1 {name=l75 sig_type=std_logic lab=xpD2}
C {lab_pin.sym} 820 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {off: copy of the disabled clk branch of stage 0} 860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MPID2 W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l77 sig_type=std_logic lab=xpD2}
C {lab_pin.sym} 1180 960 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 990 0 1 {name=l79 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {copy of the clk branch input, low as clk in ring mode} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MNID2 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l83 sig_type=std_logic lab=snD2}
C {lab_pin.sym} 20 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {copy of the clk branch input, off with clk low} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MNSD2 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l85 sig_type=std_logic lab=snD2}
C {lab_pin.sym} 380 1200 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {off: copy of the disabled clk branch} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l90 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 1230 0 1 {name=l91 sig_type=std_logic lab=tapr}
C {lab_pin.sym} 820 1200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {tap buffer input, as on every edge} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNT W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l93 sig_type=std_logic lab=tapr}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 1230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {tap buffer input, as on every edge} 1260 1240 0 0 0.2 0.2 {}
C {capa.sym} 0 1440 0 0 {name=Cwm value=3f m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l97 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 1470 0 0 {name=l98 sig_type=std_logic lab=vss}
T {wire estimate} 60 1480 0 0 0.2 0.2 {}
C {capa.sym} 400 1440 0 0 {name=Cwy value=3f m=1}
C {lab_pin.sym} 400 1410 0 0 {name=l99 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 1470 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire estimate to next stage and tap} 460 1480 0 0 0.2 0.2 {}
T {Two starved half-stages of the loop. Each carries a copy of the disabled branch of stage 0 on its output, and mid carries the tap input that every edge carries.} -400 -80 0 0 0.4 0.4 {}
