v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load cell for the rows that a bench does not access} -520 -280 0 0 0.4 0.4 {}
T {access devices exactly as in bitcell, 0.6/0.9, so the bitlines see the
junction and off current of a stored 1 and the wordline sees the gate load} -420 80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -220 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -480 -190 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -480 -160 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -480 -130 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -480 -100 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M1 l=0.9u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -320 0 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} -280 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -280 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M2 l=0.9u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=WL}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
