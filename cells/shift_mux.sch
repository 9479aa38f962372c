v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shift-redundancy multiplexer} -900 -760 0 0 0.4 0.4 {}
T {Read: DOUT = SHIFT ? Q_NEXT : Q_OWN. Write: WD = SHIFT_PREVIOUS ? D_PREVIOUS : D_OWN.
Both sides are NAND-NAND, so every output is restored and a data edge makes one clean edge while the selects are static.} -900 -710 0 0 0.25 0.25 {}
T {Read side} -900 -520 0 0 0.3 0.3 {}
T {Write side} -900 200 0 0 0.3 0.3 {}
T {inverter 0.6/0.3: select only} -660 -420 0 0 0.2 0.2 {}
T {inverter 0.3} -660 -220 0 0 0.2 0.2 {}
T {NAND 0.4/0.4: small, Q of every sense
amplifier drives two of these gates} -260 -470 0 0 0.2 0.2 {}
T {NAND 0.4: see M3} -60 -420 0 0 0.2 0.2 {}
T {NAND 0.4: data next to the output} -260 -220 0 0 0.2 0.2 {}
T {NAND 0.4: static select} -260 -20 0 0 0.2 0.2 {}
T {NAND 0.4: as M3} 240 -420 0 0 0.2 0.2 {}
T {NAND 0.4: as M4} 440 -420 0 0 0.2 0.2 {}
T {NAND 0.4: as M5} 240 -220 0 0 0.2 0.2 {}
T {NAND 0.4: as M6} 240 -20 0 0 0.2 0.2 {}
T {dout 1.2/1.2: 10 fF and a kit gate at VDD/2
0.22 ns after Q at slow, both edges} 740 -470 0 0 0.2 0.2 {}
T {dout 1.2: see M11} 940 -420 0 0 0.2 0.2 {}
T {dout 1.2: see M11} 740 -220 0 0 0.2 0.2 {}
T {dout 1.2: see M11} 740 -20 0 0 0.2 0.2 {}
T {inverter 0.6/0.3: select only} -660 280 0 0 0.2 0.2 {}
T {inverter 0.3} -660 480 0 0 0.2 0.2 {}
T {NAND 0.4/0.4: each D input drives
one of these gates} -260 230 0 0 0.2 0.2 {}
T {NAND 0.4: see M17} -60 280 0 0 0.2 0.2 {}
T {NAND 0.4: data next to the output} -260 480 0 0 0.2 0.2 {}
T {NAND 0.4: static select} -260 680 0 0 0.2 0.2 {}
T {NAND 0.4: as M17} 240 280 0 0 0.2 0.2 {}
T {NAND 0.4: as M18} 440 280 0 0 0.2 0.2 {}
T {NAND 0.4: as M19} 240 480 0 0 0.2 0.2 {}
T {NAND 0.4: as M20} 240 680 0 0 0.2 0.2 {}
T {WD 0.6/0.6: drives the write driver's
D inverter and pull-down gate in 0.16 ns at slow} 740 230 0 0 0.2 0.2 {}
T {WD 0.6: see M25} 940 280 0 0 0.2 0.2 {}
T {WD 0.6: see M25} 740 480 0 0 0.2 0.2 {}
T {WD 0.6: see M25} 740 680 0 0 0.2 0.2 {}
C {devices/iopin.sym} -860 -640 0 0 {name=p1 lab=Q_OWN}
C {devices/iopin.sym} -860 -610 0 0 {name=p2 lab=Q_NEXT}
C {devices/iopin.sym} -860 -580 0 0 {name=p3 lab=SHIFT}
C {devices/iopin.sym} -860 -550 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -660 -640 0 0 {name=p5 lab=D_OWN}
C {devices/iopin.sym} -660 -610 0 0 {name=p6 lab=D_PREVIOUS}
C {devices/iopin.sym} -660 -580 0 0 {name=p7 lab=SHIFT_PREVIOUS}
C {devices/iopin.sym} -660 -550 0 0 {name=p8 lab=WD}
C {devices/iopin.sym} -460 -640 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -460 -610 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -400 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -720 -400 0 0 {name=l2 lab=SHIFT}
C {devices/lab_pin.sym} -680 -370 0 1 {name=l3 lab=SHIFT_N}
C {devices/lab_pin.sym} -680 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -230 0 1 {name=l5 lab=SHIFT_N}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l6 lab=SHIFT}
C {devices/lab_pin.sym} -680 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -680 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l10 lab=Q_NEXT}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l11 lab=NEXT_N}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l14 lab=SHIFT}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l15 lab=NEXT_N}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l17 lab=NEXT_N}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l18 lab=Q_NEXT}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l19 lab=NEXT_STACK}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l21 lab=NEXT_STACK}
C {devices/lab_pin.sym} -320 0 0 0 {name=l22 lab=SHIFT}
C {devices/lab_pin.sym} -280 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -280 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l26 lab=Q_OWN}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l27 lab=OWN_N}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l30 lab=SHIFT_N}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l31 lab=OWN_N}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l33 lab=OWN_N}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l34 lab=Q_OWN}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l35 lab=OWN_STACK}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l37 lab=OWN_STACK}
C {devices/lab_pin.sym} 180 0 0 0 {name=l38 lab=SHIFT_N}
C {devices/lab_pin.sym} 220 30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l42 lab=NEXT_N}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l43 lab=DOUT}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l46 lab=OWN_N}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l47 lab=DOUT}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l49 lab=DOUT}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l50 lab=NEXT_N}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l51 lab=DOUT_STACK}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l53 lab=DOUT_STACK}
C {devices/lab_pin.sym} 680 0 0 0 {name=l54 lab=OWN_N}
C {devices/lab_pin.sym} 720 30 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 300 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 270 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -720 300 0 0 {name=l58 lab=SHIFT_PREVIOUS}
C {devices/lab_pin.sym} -680 330 0 1 {name=l59 lab=SHIFT_PREVIOUS_N}
C {devices/lab_pin.sym} -680 300 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 500 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 470 0 1 {name=l61 lab=SHIFT_PREVIOUS_N}
C {devices/lab_pin.sym} -720 500 0 0 {name=l62 lab=SHIFT_PREVIOUS}
C {devices/lab_pin.sym} -680 530 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} -680 500 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -320 300 0 0 {name=l66 lab=D_PREVIOUS}
C {devices/lab_pin.sym} -280 330 0 1 {name=l67 lab=PREVIOUS_N}
C {devices/lab_pin.sym} -280 300 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} -120 300 0 0 {name=l70 lab=SHIFT_PREVIOUS}
C {devices/lab_pin.sym} -80 330 0 1 {name=l71 lab=PREVIOUS_N}
C {devices/lab_pin.sym} -80 300 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 500 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 1 {name=l73 lab=PREVIOUS_N}
C {devices/lab_pin.sym} -320 500 0 0 {name=l74 lab=D_PREVIOUS}
C {devices/lab_pin.sym} -280 530 0 1 {name=l75 lab=PREVIOUS_STACK}
C {devices/lab_pin.sym} -280 500 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l77 lab=PREVIOUS_STACK}
C {devices/lab_pin.sym} -320 700 0 0 {name=l78 lab=SHIFT_PREVIOUS}
C {devices/lab_pin.sym} -280 730 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -280 700 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l82 lab=D_OWN}
C {devices/lab_pin.sym} 220 330 0 1 {name=l83 lab=DATA_N}
C {devices/lab_pin.sym} 220 300 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l86 lab=SHIFT_PREVIOUS_N}
C {devices/lab_pin.sym} 420 330 0 1 {name=l87 lab=DATA_N}
C {devices/lab_pin.sym} 420 300 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l89 lab=DATA_N}
C {devices/lab_pin.sym} 180 500 0 0 {name=l90 lab=D_OWN}
C {devices/lab_pin.sym} 220 530 0 1 {name=l91 lab=DATA_STACK}
C {devices/lab_pin.sym} 220 500 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l93 lab=DATA_STACK}
C {devices/lab_pin.sym} 180 700 0 0 {name=l94 lab=SHIFT_PREVIOUS_N}
C {devices/lab_pin.sym} 220 730 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 680 300 0 0 {name=l98 lab=PREVIOUS_N}
C {devices/lab_pin.sym} 720 330 0 1 {name=l99 lab=WD}
C {devices/lab_pin.sym} 720 300 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l102 lab=DATA_N}
C {devices/lab_pin.sym} 920 330 0 1 {name=l103 lab=WD}
C {devices/lab_pin.sym} 920 300 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l105 lab=WD}
C {devices/lab_pin.sym} 680 500 0 0 {name=l106 lab=PREVIOUS_N}
C {devices/lab_pin.sym} 720 530 0 1 {name=l107 lab=WD_STACK}
C {devices/lab_pin.sym} 720 500 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l109 lab=WD_STACK}
C {devices/lab_pin.sym} 680 700 0 0 {name=l110 lab=DATA_N}
C {devices/lab_pin.sym} 720 730 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 720 700 0 1 {name=l112 lab=VSS}
