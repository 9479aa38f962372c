v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier with output latch} -820 -620 0 0 0.4 0.4 {}
T {Q is high when BL is above BLB at the rising edge of SAE, and it holds until the next rising edge.} -820 -570 0 0 0.25 0.25 {}
T {input 4/0.2: large area for a low offset, short gate for gain;
the pair adds about 5 fF to each bitline} -260 180 0 0 0.2 0.2 {}
T {input 4/0.2: matches M1} 340 180 0 0 0.2 0.2 {}
T {tail 4/0.5: the long gate limits the current, so the input pair stays
in saturation while it integrates; a short tail drove the pair into triode
and left the decision to the latch mismatch at fast} 40 380 0 0 0.2 0.2 {}
T {latch 3/0.2: wide to keep its mismatch below the
input pair's, 0.2 long to stay fast at slow} -260 -20 0 0 0.2 0.2 {}
T {latch 3/0.2: matches M3} 340 -20 0 0 0.2 0.2 {}
T {latch 2/0.2: the pull-up half of the latch,
as long as the NMOS half for matching} -260 -220 0 0 0.2 0.2 {}
T {latch 2/0.2: matches M5} 340 -220 0 0 0.2 0.2 {}
T {reset 0.4/0.13: restores OUT_BL to VDD
within the 2 ns that SAE is low} -560 -220 0 0 0.2 0.2 {}
T {reset 0.4/0.13: matches M7} 640 -220 0 0 0.2 0.2 {}
T {reset 0.4/0.13: precharges XBL so that the
input pair integrates from VDD and the last
decision leaves no memory} -560 -20 0 0 0.2 0.2 {}
T {reset 0.4/0.13: matches M9} 640 -20 0 0 0.2 0.2 {}
T {buffer 1.4/0.3: strong PMOS trips early on the
falling OUT_BL, and the small gate loads the amplifier
lightly; 1.4 sets M17 on a read of 0 in time at slow} 1040 -300 0 0 0.2 0.2 {}
T {buffer 0.3: see M12} 1040 -70 0 0 0.2 0.2 {}
T {buffer 1.4/0.3: matches M12 and M13} 1340 -300 0 0 0.2 0.2 {}
T {buffer 0.3: see M14} 1340 -70 0 0 0.2 0.2 {}
T {set 1.2/0.13: overpowers the 0.15 keeper
at every corner} 1040 130 0 0 0.2 0.2 {}
T {reset 1.2/0.13: matches M16} 1340 130 0 0 0.2 0.2 {}
T {pull-up 1.4/0.13: drives Q high as OUT_BL falls, one stage after
the amplifier; the widest that the latch row holds, 1.0 missed slow} 1040 320 0 0 0.2 0.2 {}
T {pull-up 1.4/0.13: matches M24, so that OUT_BL and OUT_BLB
carry the same gates; raises HOLD_N on a read of 0} 1340 320 0 0 0.2 0.2 {}
T {keeper 0.15/0.13: weakest device, only holds the state} 1640 -300 0 0 0.2 0.2 {}
T {keeper 0.15/0.13} 1640 -70 0 0 0.2 0.2 {}
T {keeper 0.15/0.13} 1940 -220 0 0 0.2 0.2 {}
T {keeper 0.15/0.13} 1940 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -780 -500 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -780 -470 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -780 -440 0 0 {name=p3 lab=SAE}
C {devices/iopin.sym} -780 -410 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -780 -380 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -780 -350 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 1 {name=l1 lab=XBL}
C {devices/lab_pin.sym} -320 200 0 0 {name=l2 lab=BL}
C {devices/lab_pin.sym} -280 230 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} -280 200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l5 lab=XBLB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=BLB}
C {devices/lab_pin.sym} 320 230 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=SAE}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M3 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l13 lab=OUT_BL}
C {devices/lab_pin.sym} -320 0 0 0 {name=l14 lab=OUT_BLB}
C {devices/lab_pin.sym} -280 30 0 1 {name=l15 lab=XBL}
C {devices/lab_pin.sym} -280 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=OUT_BLB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=OUT_BL}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=XBLB}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l22 lab=OUT_BLB}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l23 lab=OUT_BL}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l26 lab=OUT_BL}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l27 lab=OUT_BLB}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l30 lab=SAE}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l31 lab=OUT_BL}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l34 lab=SAE}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l35 lab=OUT_BLB}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -30 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -620 0 0 0 {name=l38 lab=SAE}
C {devices/lab_pin.sym} -580 30 0 1 {name=l39 lab=XBL}
C {devices/lab_pin.sym} -580 0 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l42 lab=SAE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l43 lab=XBLB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -280 0 0 {name=M12 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l46 lab=OUT_BL}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l47 lab=SET}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -50 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l49 lab=SET}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l50 lab=OUT_BL}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -280 0 0 {name=M14 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l54 lab=OUT_BLB}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l55 lab=RESET}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l57 lab=RESET}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l58 lab=OUT_BLB}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l61 lab=HOLD_N}
C {devices/lab_pin.sym} 980 150 0 0 {name=l62 lab=SET}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l65 lab=Q}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l66 lab=RESET}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -280 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l70 lab=Q}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l71 lab=HOLD_N}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l73 lab=HOLD_N}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l74 lab=Q}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l78 lab=HOLD_N}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l79 lab=Q}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l82 lab=HOLD_N}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=M24 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 980 350 0 0 {name=l94 lab=OUT_BL}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l95 lab=Q}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 350 0 0 {name=M25 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l98 lab=OUT_BLB}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l99 lab=HOLD_N}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l100 lab=VDD}
