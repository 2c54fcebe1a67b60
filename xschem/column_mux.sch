v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS pass devices carry a signal within 200 mV of VDD, so they stay strongly on, and their resistance with the bitline slows the sense amplifier's kickback} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBL0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BL0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=C0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPBLB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=BLB0}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=C0}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=SBLB}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPBL1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=BL1}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=C0B}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=SBL}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPBLB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=BLB1}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=C0B}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=SBLB}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=BL0}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=BLB0}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=BL1}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=BLB1}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=C0}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=C0B}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=SBL}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=SBLB}
C {iopin.sym} -500 -140 0 0 {name=p8 lab=VDD}
