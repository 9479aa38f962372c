v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predecoder of three address bits} -900 -760 0 0 0.4 0.4 {}
T {P[k] is high when A[2:0] = k. The top level connects A2, A3 and A4 of the address to A0, A1 and A2.} -900 -710 0 0 0.25 0.25 {}
T {inverter 2/1: A0_N drives four NAND3 gates;
A0 itself drives the other four directly,
so a late address passes one stage at most} -760 -470 0 0 0.2 0.2 {}
T {inverter 1: see M1} -760 -220 0 0 0.2 0.2 {}
T {inverter 2/1: as M1} -460 -420 0 0 0.2 0.2 {}
T {inverter 1: as M2} -460 -220 0 0 0.2 0.2 {}
T {inverter 2/1: as M1} -160 -420 0 0 0.2 0.2 {}
T {inverter 1: as M2} -160 -220 0 0 0.2 0.2 {}
T {NAND3 0.9/0.13: three in series} 240 -220 0 0 0.2 0.2 {}
T {NAND3 0.9: A1_N} 240 -20 0 0 0.2 0.2 {}
T {NAND3 0.9: A0_N} 240 180 0 0 0.2 0.2 {}
T {NAND3 1/0.13: pull P0_N up} 160 -500 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 440 -420 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 640 -420 0 0 0.2 0.2 {}
T {P driver 1.5/1: four wordline NAND inputs and wire;
the old line falls within 0.26 ns of the address at slow,
before the new 2-to-4 line rises} 940 -290 0 0 0.2 0.2 {}
T {P driver 1: see M13} 940 -20 0 0 0.2 0.2 {}
T {as M7} 1440 -220 0 0 0.2 0.2 {}
T {as M8} 1440 -20 0 0 0.2 0.2 {}
T {as M9} 1440 180 0 0 0.2 0.2 {}
T {as M10} 1440 -420 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 1640 -420 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 1840 -420 0 0 0.2 0.2 {}
T {as M13} 2140 -220 0 0 0.2 0.2 {}
T {as M14} 2140 -20 0 0 0.2 0.2 {}
T {as M7} 2640 -220 0 0 0.2 0.2 {}
T {as M8} 2640 -20 0 0 0.2 0.2 {}
T {as M9} 2640 180 0 0 0.2 0.2 {}
T {as M10} 2640 -420 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 2840 -420 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 3040 -420 0 0 0.2 0.2 {}
T {as M13} 3340 -220 0 0 0.2 0.2 {}
T {as M14} 3340 -20 0 0 0.2 0.2 {}
T {as M7} 3840 -220 0 0 0.2 0.2 {}
T {as M8} 3840 -20 0 0 0.2 0.2 {}
T {as M9} 3840 180 0 0 0.2 0.2 {}
T {as M10} 3840 -420 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 4040 -420 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 4240 -420 0 0 0.2 0.2 {}
T {as M13} 4540 -220 0 0 0.2 0.2 {}
T {as M14} 4540 -20 0 0 0.2 0.2 {}
T {as M7} 240 780 0 0 0.2 0.2 {}
T {as M8} 240 980 0 0 0.2 0.2 {}
T {as M9} 240 1180 0 0 0.2 0.2 {}
T {as M10} 240 580 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 440 580 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 640 580 0 0 0.2 0.2 {}
T {as M13} 940 780 0 0 0.2 0.2 {}
T {as M14} 940 980 0 0 0.2 0.2 {}
T {as M7} 1440 780 0 0 0.2 0.2 {}
T {as M8} 1440 980 0 0 0.2 0.2 {}
T {as M9} 1440 1180 0 0 0.2 0.2 {}
T {as M10} 1440 580 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 1640 580 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 1840 580 0 0 0.2 0.2 {}
T {as M13} 2140 780 0 0 0.2 0.2 {}
T {as M14} 2140 980 0 0 0.2 0.2 {}
T {as M7} 2640 780 0 0 0.2 0.2 {}
T {as M8} 2640 980 0 0 0.2 0.2 {}
T {as M9} 2640 1180 0 0 0.2 0.2 {}
T {as M10} 2640 580 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 2840 580 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 3040 580 0 0 0.2 0.2 {}
T {as M13} 3340 780 0 0 0.2 0.2 {}
T {as M14} 3340 980 0 0 0.2 0.2 {}
T {as M7} 3840 780 0 0 0.2 0.2 {}
T {as M8} 3840 980 0 0 0.2 0.2 {}
T {as M9} 3840 1180 0 0 0.2 0.2 {}
T {as M10} 3840 580 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 4040 580 0 0 0.2 0.2 {}
T {NAND3 1/0.13} 4240 580 0 0 0.2 0.2 {}
T {as M13} 4540 780 0 0 0.2 0.2 {}
T {as M14} 4540 980 0 0 0.2 0.2 {}
C {devices/iopin.sym} -860 -640 0 0 {name=p1 lab=A0}
C {devices/iopin.sym} -860 -610 0 0 {name=p2 lab=A1}
C {devices/iopin.sym} -860 -580 0 0 {name=p3 lab=A2}
C {devices/iopin.sym} -660 -640 0 0 {name=p4 lab=P0}
C {devices/iopin.sym} -660 -610 0 0 {name=p5 lab=P1}
C {devices/iopin.sym} -660 -580 0 0 {name=p6 lab=P2}
C {devices/iopin.sym} -660 -550 0 0 {name=p7 lab=P3}
C {devices/iopin.sym} -460 -640 0 0 {name=p8 lab=P4}
C {devices/iopin.sym} -460 -610 0 0 {name=p9 lab=P5}
C {devices/iopin.sym} -460 -580 0 0 {name=p10 lab=P6}
C {devices/iopin.sym} -460 -550 0 0 {name=p11 lab=P7}
C {devices/iopin.sym} -260 -640 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -260 -610 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l3 lab=A0_N}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -230 0 1 {name=l5 lab=A0_N}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} -780 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} -480 -370 0 1 {name=l11 lab=A1_N}
C {devices/lab_pin.sym} -480 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l13 lab=A1_N}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l18 lab=A2}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l19 lab=A2_N}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l21 lab=A2_N}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l22 lab=A2}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l25 lab=P0_N}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l26 lab=A2_N}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l27 lab=P0_STACK1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l29 lab=P0_STACK1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 lab=A1_N}
C {devices/lab_pin.sym} 220 30 0 1 {name=l31 lab=P0_STACK2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l33 lab=P0_STACK2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=A0_N}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l38 lab=A2_N}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l39 lab=P0_N}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l42 lab=A1_N}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l43 lab=P0_N}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l46 lab=A0_N}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l47 lab=P0_N}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l50 lab=P0_N}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l51 lab=P0}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l53 lab=P0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l54 lab=P0_N}
C {devices/lab_pin.sym} 920 30 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M15 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l57 lab=P1_N}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l58 lab=A2_N}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l59 lab=P1_STACK1}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l61 lab=P1_STACK1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l62 lab=A1_N}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l63 lab=P1_STACK2}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M17 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l65 lab=P1_STACK2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l66 lab=A0}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l70 lab=A2_N}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l71 lab=P1_N}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l74 lab=A1_N}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l75 lab=P1_N}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l78 lab=A0}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l79 lab=P1_N}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l82 lab=P1_N}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l83 lab=P1}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l85 lab=P1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l86 lab=P1_N}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=M23 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l89 lab=P2_N}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l90 lab=A2_N}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l91 lab=P2_STACK1}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M24 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l93 lab=P2_STACK1}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l94 lab=A1}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l95 lab=P2_STACK2}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=M25 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l97 lab=P2_STACK2}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l98 lab=A0_N}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l102 lab=A2_N}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l103 lab=P2_N}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l106 lab=A1}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l107 lab=P2_N}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l110 lab=A0_N}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l111 lab=P2_N}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l114 lab=P2_N}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l115 lab=P2}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l117 lab=P2}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l118 lab=P2_N}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -200 0 0 {name=M31 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l121 lab=P3_N}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l122 lab=A2_N}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l123 lab=P3_STACK1}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=M32 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l125 lab=P3_STACK1}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l126 lab=A1}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l127 lab=P3_STACK2}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=M33 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l129 lab=P3_STACK2}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l130 lab=A0}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -400 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l134 lab=A2_N}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l135 lab=P3_N}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l138 lab=A1}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l139 lab=P3_N}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -430 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=l142 lab=A0}
C {devices/lab_pin.sym} 4220 -370 0 1 {name=l143 lab=P3_N}
C {devices/lab_pin.sym} 4220 -400 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -200 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -230 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 4480 -200 0 0 {name=l146 lab=P3_N}
C {devices/lab_pin.sym} 4520 -170 0 1 {name=l147 lab=P3}
C {devices/lab_pin.sym} 4520 -200 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 0 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l149 lab=P3}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l150 lab=P3_N}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M39 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l153 lab=P4_N}
C {devices/lab_pin.sym} 180 800 0 0 {name=l154 lab=A2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l155 lab=P4_STACK1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M40 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l157 lab=P4_STACK1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l158 lab=A1_N}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l159 lab=P4_STACK2}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M41 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l161 lab=P4_STACK2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l162 lab=A0_N}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 180 600 0 0 {name=l166 lab=A2}
C {devices/lab_pin.sym} 220 630 0 1 {name=l167 lab=P4_N}
C {devices/lab_pin.sym} 220 600 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l170 lab=A1_N}
C {devices/lab_pin.sym} 420 630 0 1 {name=l171 lab=P4_N}
C {devices/lab_pin.sym} 420 600 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l174 lab=A0_N}
C {devices/lab_pin.sym} 620 630 0 1 {name=l175 lab=P4_N}
C {devices/lab_pin.sym} 620 600 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M45 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 880 800 0 0 {name=l178 lab=P4_N}
C {devices/lab_pin.sym} 920 830 0 1 {name=l179 lab=P4}
C {devices/lab_pin.sym} 920 800 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l181 lab=P4}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l182 lab=P4_N}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M47 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l185 lab=P5_N}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l186 lab=A2}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l187 lab=P5_STACK1}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M48 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l189 lab=P5_STACK1}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l190 lab=A1_N}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l191 lab=P5_STACK2}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M49 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l193 lab=P5_STACK2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l194 lab=A0}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l198 lab=A2}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l199 lab=P5_N}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l202 lab=A1_N}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l203 lab=P5_N}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l206 lab=A0}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l207 lab=P5_N}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=M53 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l210 lab=P5_N}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l211 lab=P5}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l213 lab=P5}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l214 lab=P5_N}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=M55 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l217 lab=P6_N}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l218 lab=A2}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l219 lab=P6_STACK1}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=M56 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l221 lab=P6_STACK1}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l222 lab=A1}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l223 lab=P6_STACK2}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=M57 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l225 lab=P6_STACK2}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l226 lab=A0_N}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 2620 1200 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l230 lab=A2}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l231 lab=P6_N}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l234 lab=A1}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l235 lab=P6_N}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l238 lab=A0_N}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l239 lab=P6_N}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 800 0 0 {name=M61 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l242 lab=P6_N}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l243 lab=P6}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 970 0 1 {name=l245 lab=P6}
C {devices/lab_pin.sym} 3280 1000 0 0 {name=l246 lab=P6_N}
C {devices/lab_pin.sym} 3320 1030 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 3320 1000 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 800 0 0 {name=M63 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 770 0 1 {name=l249 lab=P7_N}
C {devices/lab_pin.sym} 3780 800 0 0 {name=l250 lab=A2}
C {devices/lab_pin.sym} 3820 830 0 1 {name=l251 lab=P7_STACK1}
C {devices/lab_pin.sym} 3820 800 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1000 0 0 {name=M64 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 970 0 1 {name=l253 lab=P7_STACK1}
C {devices/lab_pin.sym} 3780 1000 0 0 {name=l254 lab=A1}
C {devices/lab_pin.sym} 3820 1030 0 1 {name=l255 lab=P7_STACK2}
C {devices/lab_pin.sym} 3820 1000 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1200 0 0 {name=M65 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 1170 0 1 {name=l257 lab=P7_STACK2}
C {devices/lab_pin.sym} 3780 1200 0 0 {name=l258 lab=A0}
C {devices/lab_pin.sym} 3820 1230 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 3820 1200 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 600 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 570 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l262 lab=A2}
C {devices/lab_pin.sym} 3820 630 0 1 {name=l263 lab=P7_N}
C {devices/lab_pin.sym} 3820 600 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 600 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l266 lab=A1}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l267 lab=P7_N}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 570 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l270 lab=A0}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l271 lab=P7_N}
C {devices/lab_pin.sym} 4220 600 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 800 0 0 {name=M69 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 770 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 4480 800 0 0 {name=l274 lab=P7_N}
C {devices/lab_pin.sym} 4520 830 0 1 {name=l275 lab=P7}
C {devices/lab_pin.sym} 4520 800 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1000 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 970 0 1 {name=l277 lab=P7}
C {devices/lab_pin.sym} 4480 1000 0 0 {name=l278 lab=P7_N}
C {devices/lab_pin.sym} 4520 1030 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 4520 1000 0 1 {name=l280 lab=VSS}
