v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outp}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outn}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RDP1 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
C {sky130_fd_pr/res_generic_po.sym} 200 0 0 0 {name=RDP2 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=outp}
C {sky130_fd_pr/res_generic_po.sym} 400 0 0 0 {name=RDP3 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=outp}
C {sky130_fd_pr/res_generic_po.sym} 600 0 0 0 {name=RDP4 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=outp}
T {four 600 ohm segments in parallel: 150 ohm, 601 um2, so sigma = 12 %/sqrt(601) = 0.49 % a load and 0.69 % between the two} 0 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=RDN1 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=outn}
C {sky130_fd_pr/res_generic_po.sym} 200 200 0 0 {name=RDN2 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 200 230 0 1 {name=l12 lab=outn}
C {sky130_fd_pr/res_generic_po.sym} 400 200 0 0 {name=RDN3 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 400 230 0 1 {name=l14 lab=outn}
C {sky130_fd_pr/res_generic_po.sym} 600 200 0 0 {name=RDN4 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 600 230 0 1 {name=l16 lab=outn}
T {same segments as RDP, interdigitated with them in the core} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 400 0 0 {name=RDUM1 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/res_generic_po.sym} 200 400 0 0 {name=RDUM2 W=3.5 L=42.9 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 200 430 0 1 {name=l20 lab=vdd}
T {dummy segments at both ends of the row, shorted} 0 450 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=CWP m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 -30 0 1 {name=lc1 lab=outp}
C {lab_pin.sym} 1000 30 0 1 {name=lc2 lab=vdd}
T {estimate: drain bus along six lobes, 40 fF, and the 300 um2 of poly of RDP over field, 60 fF} 1030 -10 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=CWN m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 170 0 1 {name=lc3 lab=outn}
C {lab_pin.sym} 1000 230 0 1 {name=lc4 lab=vdd}
T {estimate as for outp} 1030 190 0 0 0.2 0.2 {}
