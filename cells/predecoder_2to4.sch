v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predecoder of A[1:0] with wordline enable} -1000 -760 0 0 0.4 0.4 {}
T {P[k] is high while WLE is high and A[1:0] = k. Every gate sees WLE itself and WLE_DELAYED, so a rising WLE
reaches the P lines only after the delay chain, while a falling WLE turns them off at once. The delay covers the
address flops, which the clock gate makes up to 0.25 ns later than WLE at slow, and the 3-to-8 predecoder.} -1000 -710 0 0 0.25 0.25 {}
T {inverter 0.6/0.3: A0_N drives two gates;
A0 itself drives the other two directly,
so a late address passes one stage at most} -860 -420 0 0 0.2 0.2 {}
T {inverter 0.3: see M1} -860 -220 0 0 0.2 0.2 {}
T {inverter 0.6/0.3: as M1} -560 -420 0 0 0.2 0.2 {}
T {inverter 0.3: see M3} -560 -220 0 0 0.2 0.2 {}
T {delay 0.15/0.13: narrow, the first two stages
set the delay: WLE_DELAYED rises 0.24 ns after WLE
at slow and 0.10 ns at ff, 1.32 V, -40 C; 0.25 long
gave 0.33 ns and cost the wordline its line} -860 80 0 0 0.2 0.2 {}
T {delay 0.15/0.13: see M5} -860 280 0 0 0.2 0.2 {}
T {delay 0.15/0.13: as M5} -560 80 0 0 0.2 0.2 {}
T {delay 0.15/0.13: as M6} -560 280 0 0 0.2 0.2 {}
T {buffer 0.6/0.3: sharpens the slow edge} -260 80 0 0 0.2 0.2 {}
T {buffer 0.3: see M9} -260 280 0 0 0.2 0.2 {}
T {buffer 1.6/0.8: drives the four NAND4 gates} 40 80 0 0 0.2 0.2 {}
T {buffer 0.8: see M11} 40 280 0 0 0.2 0.2 {}
T {NAND4 1.2/0.13: four in series; WLE_DELAYED
sits next to the output because it comes last} 440 -220 0 0 0.2 0.2 {}
T {NAND4 1.2: WLE} 440 -20 0 0 0.2 0.2 {}
T {NAND4 1.2: A1_N} 440 180 0 0 0.2 0.2 {}
T {NAND4 1.2: A0_N} 440 380 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13: four in parallel pull P0_N up
as soon as WLE falls} 360 -500 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 640 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 840 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 1040 -420 0 0 0.2 0.2 {}
T {P driver 2.4/1.2: eight wordline NAND inputs
and wire; 1.6/0.8 was 20 ps slower to the wordline
at typical once the wordline drivers grew} 1340 -280 0 0 0.2 0.2 {}
T {P driver 1.2: see M21} 1340 -20 0 0 0.2 0.2 {}
T {as M13} 1840 -220 0 0 0.2 0.2 {}
T {as M14} 1840 -20 0 0 0.2 0.2 {}
T {as M15} 1840 180 0 0 0.2 0.2 {}
T {as M16} 1840 380 0 0 0.2 0.2 {}
T {as M17} 1840 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 2040 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 2240 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 2440 -420 0 0 0.2 0.2 {}
T {as M21} 2740 -220 0 0 0.2 0.2 {}
T {as M22} 2740 -20 0 0 0.2 0.2 {}
T {as M13} 3240 -220 0 0 0.2 0.2 {}
T {as M14} 3240 -20 0 0 0.2 0.2 {}
T {as M15} 3240 180 0 0 0.2 0.2 {}
T {as M16} 3240 380 0 0 0.2 0.2 {}
T {as M17} 3240 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 3440 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 3640 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 3840 -420 0 0 0.2 0.2 {}
T {as M21} 4140 -220 0 0 0.2 0.2 {}
T {as M22} 4140 -20 0 0 0.2 0.2 {}
T {as M13} 4640 -220 0 0 0.2 0.2 {}
T {as M14} 4640 -20 0 0 0.2 0.2 {}
T {as M15} 4640 180 0 0 0.2 0.2 {}
T {as M16} 4640 380 0 0 0.2 0.2 {}
T {as M17} 4640 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 4840 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 5040 -420 0 0 0.2 0.2 {}
T {NAND4 0.8/0.13} 5240 -420 0 0 0.2 0.2 {}
T {as M21} 5540 -220 0 0 0.2 0.2 {}
T {as M22} 5540 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -960 -600 0 0 {name=p1 lab=A0}
C {devices/iopin.sym} -960 -570 0 0 {name=p2 lab=A1}
C {devices/iopin.sym} -960 -540 0 0 {name=p3 lab=WLE}
C {devices/iopin.sym} -760 -600 0 0 {name=p4 lab=P0}
C {devices/iopin.sym} -760 -570 0 0 {name=p5 lab=P1}
C {devices/iopin.sym} -760 -540 0 0 {name=p6 lab=P2}
C {devices/iopin.sym} -760 -510 0 0 {name=p7 lab=P3}
C {devices/iopin.sym} -560 -600 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -560 -570 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -400 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -920 -400 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} -880 -370 0 1 {name=l3 lab=A0_N}
C {devices/lab_pin.sym} -880 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -230 0 1 {name=l5 lab=A0_N}
C {devices/lab_pin.sym} -920 -200 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} -880 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -880 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l11 lab=A1_N}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l13 lab=A1_N}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 100 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 70 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -920 100 0 0 {name=l18 lab=WLE}
C {devices/lab_pin.sym} -880 130 0 1 {name=l19 lab=DELAY1}
C {devices/lab_pin.sym} -880 100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 300 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 270 0 1 {name=l21 lab=DELAY1}
C {devices/lab_pin.sym} -920 300 0 0 {name=l22 lab=WLE}
C {devices/lab_pin.sym} -880 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -880 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 70 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -620 100 0 0 {name=l26 lab=DELAY1}
C {devices/lab_pin.sym} -580 130 0 1 {name=l27 lab=DELAY2}
C {devices/lab_pin.sym} -580 100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 270 0 1 {name=l29 lab=DELAY2}
C {devices/lab_pin.sym} -620 300 0 0 {name=l30 lab=DELAY1}
C {devices/lab_pin.sym} -580 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -580 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -320 100 0 0 {name=l34 lab=DELAY2}
C {devices/lab_pin.sym} -280 130 0 1 {name=l35 lab=DELAY3}
C {devices/lab_pin.sym} -280 100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l37 lab=DELAY3}
C {devices/lab_pin.sym} -320 300 0 0 {name=l38 lab=DELAY2}
C {devices/lab_pin.sym} -280 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -280 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l42 lab=DELAY3}
C {devices/lab_pin.sym} 20 130 0 1 {name=l43 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 20 100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l45 lab=WLE_DELAYED}
C {devices/lab_pin.sym} -20 300 0 0 {name=l46 lab=DELAY3}
C {devices/lab_pin.sym} 20 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l49 lab=P0_N}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l50 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l51 lab=P0_STACK1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l53 lab=P0_STACK1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l54 lab=WLE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l55 lab=P0_STACK2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l57 lab=P0_STACK2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l58 lab=A1_N}
C {devices/lab_pin.sym} 420 230 0 1 {name=l59 lab=P0_STACK3}
C {devices/lab_pin.sym} 420 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l61 lab=P0_STACK3}
C {devices/lab_pin.sym} 380 400 0 0 {name=l62 lab=A0_N}
C {devices/lab_pin.sym} 420 430 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l66 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l67 lab=P0_N}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l70 lab=WLE}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l71 lab=P0_N}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l74 lab=A1_N}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l75 lab=P0_N}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l78 lab=A0_N}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l79 lab=P0_N}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=M21 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l82 lab=P0_N}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l83 lab=P0}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l85 lab=P0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l86 lab=P0_N}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l89 lab=P1_N}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l90 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l91 lab=P1_STACK1}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l93 lab=P1_STACK1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l94 lab=WLE}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l95 lab=P1_STACK2}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l97 lab=P1_STACK2}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l98 lab=A1_N}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l99 lab=P1_STACK3}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l101 lab=P1_STACK3}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l102 lab=A0}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l106 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l107 lab=P1_N}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l110 lab=WLE}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l111 lab=P1_N}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l114 lab=A1_N}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l115 lab=P1_N}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l118 lab=A0}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l119 lab=P1_N}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=M31 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l122 lab=P1_N}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l123 lab=P1}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l125 lab=P1}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l126 lab=P1_N}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l129 lab=P2_N}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l130 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l131 lab=P2_STACK1}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M34 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l133 lab=P2_STACK1}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l134 lab=WLE}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l135 lab=P2_STACK2}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M35 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l137 lab=P2_STACK2}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l138 lab=A1}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l139 lab=P2_STACK3}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=M36 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l141 lab=P2_STACK3}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l142 lab=A0_N}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l146 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l147 lab=P2_N}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=M38 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l150 lab=WLE}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l151 lab=P2_N}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=M39 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l154 lab=A1}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l155 lab=P2_N}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -400 0 0 {name=M40 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l158 lab=A0_N}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l159 lab=P2_N}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -200 0 0 {name=M41 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 -230 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 4080 -200 0 0 {name=l162 lab=P2_N}
C {devices/lab_pin.sym} 4120 -170 0 1 {name=l163 lab=P2}
C {devices/lab_pin.sym} 4120 -200 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l165 lab=P2}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l166 lab=P2_N}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -200 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 -230 0 1 {name=l169 lab=P3_N}
C {devices/lab_pin.sym} 4580 -200 0 0 {name=l170 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 4620 -170 0 1 {name=l171 lab=P3_STACK1}
C {devices/lab_pin.sym} 4620 -200 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=M44 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l173 lab=P3_STACK1}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l174 lab=WLE}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l175 lab=P3_STACK2}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 200 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 170 0 1 {name=l177 lab=P3_STACK2}
C {devices/lab_pin.sym} 4580 200 0 0 {name=l178 lab=A1}
C {devices/lab_pin.sym} 4620 230 0 1 {name=l179 lab=P3_STACK3}
C {devices/lab_pin.sym} 4620 200 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 400 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 370 0 1 {name=l181 lab=P3_STACK3}
C {devices/lab_pin.sym} 4580 400 0 0 {name=l182 lab=A0}
C {devices/lab_pin.sym} 4620 430 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 4620 400 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -400 0 0 {name=M47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 -430 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 4580 -400 0 0 {name=l186 lab=WLE_DELAYED}
C {devices/lab_pin.sym} 4620 -370 0 1 {name=l187 lab=P3_N}
C {devices/lab_pin.sym} 4620 -400 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=M48 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l190 lab=WLE}
C {devices/lab_pin.sym} 4820 -370 0 1 {name=l191 lab=P3_N}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -400 0 0 {name=M49 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 -430 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 4980 -400 0 0 {name=l194 lab=A1}
C {devices/lab_pin.sym} 5020 -370 0 1 {name=l195 lab=P3_N}
C {devices/lab_pin.sym} 5020 -400 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -400 0 0 {name=M50 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5220 -430 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 5180 -400 0 0 {name=l198 lab=A0}
C {devices/lab_pin.sym} 5220 -370 0 1 {name=l199 lab=P3_N}
C {devices/lab_pin.sym} 5220 -400 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -200 0 0 {name=M51 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 -230 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 5480 -200 0 0 {name=l202 lab=P3_N}
C {devices/lab_pin.sym} 5520 -170 0 1 {name=l203 lab=P3}
C {devices/lab_pin.sym} 5520 -200 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 0 0 0 {name=M52 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 -30 0 1 {name=l205 lab=P3}
C {devices/lab_pin.sym} 5480 0 0 0 {name=l206 lab=P3_N}
C {devices/lab_pin.sym} 5520 30 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 5520 0 0 1 {name=l208 lab=VSS}
