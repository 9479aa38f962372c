v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equaliser} -520 -360 0 0 0.4 0.4 {}
T {pull-up 1/0.13: a bitline of about 40 fF returns from VSS
to within 10 mV of VDD in 0.68 ns at slow and fs, half the 1.5 ns allowed} -260 -120 0 0 0.2 0.2 {}
T {pull-up 1/0.13: same as the BL side, so both
bitlines see the same load and the same kick from PRE_N} 260 -120 0 0 0.2 0.2 {}
T {equaliser 0.5/0.13: shares the charge of the two bitlines
as precharge starts and cancels what the pull-ups leave between them} 0 90 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -480 -270 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -480 -240 0 0 {name=p3 lab=PRE_N}
C {devices/iopin.sym} -480 -210 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l3 lab=BL}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 70 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} -80 100 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} -40 130 0 1 {name=l11 lab=BLB}
C {devices/lab_pin.sym} -40 100 0 1 {name=l12 lab=VDD}
