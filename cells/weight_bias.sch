v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=iref}
C {opin.sym} -500 40 0 0 {name=p2 lab=vbias}
C {iopin.sym} -500 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=MREF[15:0] W=1.53 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=iref,ref[1:7],iref,ref[1:7]}
C {lab_pin.sym} 20 -210 0 1 {name=l3 lab=ref[1:7],sw0,ref[1:7],sw0}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=vss}
T {reference, eight parallel pairs of 1.53/0.25 um fingers in series, standing at 10 uA for one 12 um mirror finger at 450 uA (ratio 45). Every finger keeps the mirror's length, and the narrow fingers' corner drift offsets the long stack's, so a weight-1 lobe stays within 0.5 % over the corners. Its 6 um2 of gate gives sigma 0.8 % against 1.6 % for four fingers. Width trimmed for 9.0 mA at weight 1. Diode-connected, because the lobe tail at ff_hot lies above vbias, where no pair replica in series could hold the drain} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MSW[87:0] W=7.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=sw0,sw[1:87]}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=sw[1:87],vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {tail-switch replica, 88 fingers of 7.5 um in series at 10 uA, so the reference source sits within 1.5 mV of the foot of a weight-1 lobe (0.9 mA in each 8 um switch finger, the current density of the 10 um fingers it was sized for). Fingers under 7 um fall in another model bin and miss the foot by up to 10 % at ff_hot} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 400 0 0 0 {name=RF W=1 L=20 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=vbias}
T {keeps the diode node apart from the decoupled line} 430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MC[19:0] W=960 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l11 lab=vbias}
C {lab_pin.sym} 420 170 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l14 lab=vss}
T {decoupling, 20 x 960/2 um in 120 um fingers, about 290 pF. Sized for recovery, not for the kick: after a pulse the lobe feet stay low for microseconds and keep charge on the mirror gates, which the 10 uA diode returns only with a time constant of several microseconds. Half this area leaves vbias 0.7 to 0.9 mV low 100 ns after a pulse. L = 1 at the same area gained only 2 % on the kick} 440 190 0 0 0.2 0.2 {}
