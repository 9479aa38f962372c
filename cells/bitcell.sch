v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Long-gate 6T storage cell} -520 -480 0 0 0.4 0.4 {}
T {pull-up 0.3/0.8: off current at fast 8 pA against 38 pA at 0.45,
and a weak load makes the cell easy to write} -80 -330 0 0 0.2 0.2 {}
T {pull-down 0.9/0.55: off current 5 pA/0.3 um at fast against 22 pA at 0.45,
width keeps the read current and the read margin with a 0.6 um wide access} -80 260 0 0 0.2 0.2 {}
T {access 0.6/0.9: the longest gate that keeps 99% timing yield
with one spare and 100 mV at sense enable at ss, 105 C} -420 70 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -420 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -480 -390 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -480 -360 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -480 -330 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -480 -300 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M1 l=0.9u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -320 0 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} -280 30 0 1 {name=l3 lab=Q}
C {devices/lab_pin.sym} -280 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.9u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=WL}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=QB}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=M3 l=0.55u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 170 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} -120 200 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} -80 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -80 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M4 l=0.55u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 lab=QB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=M5 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l18 lab=QB}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l19 lab=Q}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M6 l=0.8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l23 lab=QB}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l24 lab=VDD}
