v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled write driver} -620 -560 0 0 0.4 0.4 {}
T {With WDE high, D = 1 pulls BLB to VSS and D = 0 pulls BL to VSS, while the other bitline is held at VDD.
With WDE low, the foot and the header are both off and the bitlines see only junctions.} -620 -510 0 0 0.25 0.25 {}
T {inverter 0.3/0.6: drives only the BL pull-down gate} -560 -320 0 0 0.2 0.2 {}
T {inverter 0.3: see M2} -560 -120 0 0 0.2 0.2 {}
T {inverter 0.3/0.6: drives only the header gate} -160 -320 0 0 0.2 0.2 {}
T {inverter 0.3: see M4} -160 -120 0 0 0.2 0.2 {}
T {pull-down 2/0.13: with the foot, takes a 40 fF bitline to 10% of VDD
in 0.25 ns at slow, so a thick-oxide cell flips 1.6 ns after its
wordline at slow and 1.3 ns at sf, well inside the 3.5 ns pulse} 340 -20 0 0 0.2 0.2 {}
T {pull-down 2/0.13: matches M5} 740 -20 0 0 0.2 0.2 {}
T {foot 3/0.13: carries the discharge of either
bitline, wider than each pull-down so that
the pair of them sets the current} 540 180 0 0 0.2 0.2 {}
T {header 1/0.13: turns the hold pair on only during a write,
so a read or precharge sees no cross-coupled load} 540 -430 0 0 0.2 0.2 {}
T {hold 0.5/0.13: keeps the high bitline within
35 mV of VDD while the other one falls} 340 -220 0 0 0.2 0.2 {}
T {hold 0.5/0.13: matches M9} 740 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -580 -460 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -580 -430 0 0 {name=p2 lab=WDE}
C {devices/iopin.sym} -580 -400 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -580 -370 0 0 {name=p4 lab=BLB}
C {devices/iopin.sym} -580 -340 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -580 -310 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l1 lab=D_N}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l7 lab=D_N}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l9 lab=WDE_N}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l10 lab=WDE}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l14 lab=WDE}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l15 lab=WDE_N}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=BL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=D_N}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=FOOT}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 720 30 0 1 {name=l23 lab=FOOT}
C {devices/lab_pin.sym} 720 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l25 lab=FOOT}
C {devices/lab_pin.sym} 480 200 0 0 {name=l26 lab=WDE}
C {devices/lab_pin.sym} 520 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l30 lab=WDE_N}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l31 lab=HEAD}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l33 lab=HEAD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l34 lab=BLB}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l35 lab=BL}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l37 lab=HEAD}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l38 lab=BL}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l39 lab=BLB}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l40 lab=VDD}
