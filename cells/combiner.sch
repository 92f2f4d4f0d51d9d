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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA W=4.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=a}
T {lvt pass, well tied to a to avoid body effect: conducts from 0.55 V at ss_cold} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNA W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {3 um ends the pulse against the pass device} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPO W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=z}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {complement pull-up, small to keep the tap load down} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=z}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {complement pass, loads b as MPA loads a} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNZ W=3.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matching load: z may rest at VDD - Vtn, so it drives only an NMOS gate} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 210 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pulse buffer, NMOS strong for a fast leading edge} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l25 sig_type=std_logic lab=x1}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pulse buffer} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MP2 W=8.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1180 240 0 0 {name=l30 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 210 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS strong for the leading edge} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN2 W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 510 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {pulse buffer} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MP3 W=8.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l37 sig_type=std_logic lab=x3}
C {lab_pin.sym} 380 480 0 0 {name=l38 sig_type=std_logic lab=x2}
C {lab_pin.sym} 420 450 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 480 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {PMOS strong, so p swings fully at ss_cold under mismatch} 460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MN3 W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=x3}
C {lab_pin.sym} 780 480 0 0 {name=l42 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {pulse buffer} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MP4 W=50.0 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l45 sig_type=std_logic lab=p}
C {lab_pin.sym} 1180 480 0 0 {name=l46 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1220 450 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {drives the 160 fF tail switch gate, full swing at ss_cold} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN4 W=18.0 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 sig_type=std_logic lab=p}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=x3}
C {lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=vss}
T {drives the tail switch gate} 60 760 0 0 0.2 0.2 {}
C {capa.sym} 400 720 0 0 {name=Cwp value=10f m=1}
C {lab_pin.sym} 400 690 0 0 {name=l53 sig_type=std_logic lab=p}
C {lab_pin.sym} 400 750 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate to the tail switch, equal for every lobe} 460 760 0 0 0.2 0.2 {}
T {Edge combiner: p = a and not b, one pulse on each rising clk edge. The pulse buffer favours the leading edge, because a balanced buffer loses the pulse at ss_cold.} -400 -80 0 0 0.4 0.4 {}
