v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver} -520 -460 0 0 0.4 0.4 {}
T {WL is high when both PA and PB are high.} -520 -410 0 0 0.25 0.25 {}
T {NAND 1.4/0.13: PA is the late input, so it sits next to the output;
each PA line carries eight of these gates and each PB line four} -260 30 0 0 0.2 0.2 {}
T {NAND 1.4/0.13: matches M1} -260 230 0 0 0.2 0.2 {}
T {NAND 0.6/0.13: pulls WL_N up when the row is released;
the wordline falls 0.1 ns later than with a 3 um driver,
which no order needs, while wider devices here load PA} -560 -230 0 0 0.2 0.2 {}
T {NAND 0.6/0.13: matches M3} -160 -230 0 0 0.2 0.2 {}
T {driver 6/0.13: far end of 17 cells (34 access gates 0.6/0.9)
and the wordline wire; 3 um left clock to wordline 0.1 ns
over its line at typical} 340 -230 0 0 0.2 0.2 {}
T {driver 1.2/0.13: holds an idle wordline at VSS against
bitline coupling and pulls it down in 0.27 ns at slow} 340 30 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -360 0 0 {name=p1 lab=PA}
C {devices/iopin.sym} -480 -330 0 0 {name=p2 lab=PB}
C {devices/iopin.sym} -480 -300 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -480 -270 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -480 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=M1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 20 0 1 {name=l1 lab=WL_N}
C {devices/lab_pin.sym} -320 50 0 0 {name=l2 lab=PA}
C {devices/lab_pin.sym} -280 80 0 1 {name=l3 lab=STACK}
C {devices/lab_pin.sym} -280 50 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 250 0 0 {name=M2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 220 0 1 {name=l5 lab=STACK}
C {devices/lab_pin.sym} -320 250 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} -280 280 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 250 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l10 lab=PA}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l11 lab=WL_N}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l15 lab=WL_N}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l18 lab=WL_N}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l19 lab=WL}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 20 0 1 {name=l21 lab=WL}
C {devices/lab_pin.sym} 280 50 0 0 {name=l22 lab=WL_N}
C {devices/lab_pin.sym} 320 80 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 50 0 1 {name=l24 lab=VSS}
