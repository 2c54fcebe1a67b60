v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two inverters on each side of the detector's latch. The first is slow on the edge that sets DONE and fast on the edge that clears it, the second drives the level shifter as sharply as the latch did} -400 -460 0 0 0.2 0.2 {}
T {MNA, MPB: the slow devices, L = 1 um, which with the shifter's load set about 3 ns at ss_cold and 0.55 V and under 1 ns at 0.75 V} -400 -440 0 0 0.2 0.2 {}
T {MPA, MNB: the clear, at L = 0.3 um, the fastest length at ss_cold and 0.55 V} -400 -420 0 0 0.2 0.2 {}
T {MNC to MPD: output inverters at L = 0.3 um into the shifter's 2 um pull-downs} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=MID_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DONE_V}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPA l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=DONE_V}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=MID_N}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNB l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=DONE_VN}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=DONE_VN}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=MID}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNC l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=LATE}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=MID_N}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPC l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=MID_N}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=LATE}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MND l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=LATE_N}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=MID}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPD l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=MID}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=LATE_N}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=DONE_V}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=DONE_VN}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=LATE}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=LATE_N}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=VSS}
