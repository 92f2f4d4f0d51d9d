v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outp}
C {iopin.sym} -400 80 0 0 {name=p3 lab=outn}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RDP W=4 L=12.27 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {150 ohm, 4 um wide for 8 mA pulses} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 150 0 0 {name=RDN W=4 L=12.27 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 180 0 1 {name=l4 lab=outn}
T {same geometry and orientation as RDP for 1% matching} 30 140 0 0 0.2 0.2 {}
C {capa.sym} 300 0 0 0 {name=CWP m=1 value=40f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=vdd}
T {estimate: drain bus along six lobes plus the poly of RDP} 330 -10 0 0 0.2 0.2 {}
C {capa.sym} 300 150 0 0 {name=CWN m=1 value=40f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 120 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 300 180 0 1 {name=l8 lab=vdd}
T {estimate: drain bus along six lobes plus the poly of RDN} 330 140 0 0 0.2 0.2 {}
