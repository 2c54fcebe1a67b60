v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE: DWL swings below ground with the boost but reaches gates only here, so nothing in the detector leaks into VBOOST} -400 -400 0 0 0.2 0.2 {}
T {ENABLE: the comparator draws current only while DWL is low, so it costs nothing in standby} -400 -380 0 0 0.2 0.2 {}
T {COMPARE: the RBL side is two units of the RBLB device, so the trip needs no reference. Minimum length keeps the threshold of the pair high, which puts the trip a fixed way below precharge. The units and the mirror are eight times the first cut's widths because their threshold mismatch set DONE's spread (about 5 ns sigma at ss_cold with 0.15 um units)} -400 -360 0 0 0.2 0.2 {}
T {ENABLE: with four replica cells RBL is past the trip before the tail is fully on, so EN's rise sets DONE at ss_cold. MPE and MNEB are sized for their mismatch, and wider ones bring DONE so early that the bitline differential falls under 115 mV} -400 -260 0 0 0.2 0.2 {}
T {STANDBY: PMOS that are off while idle (MPEB, MPH, MPLA, MPLB) take L = 0.3 um, which leaks five times less than 0.13 um at ff_hot} -400 -240 0 0 0.2 0.2 {}
T {RESET: MNR holds the comparator output low while the pair is off, so a floating mirror cannot raise DONE, and the header MPH cuts the mirror from VDD then, because MN1 and MN2 would otherwise carry a static current from the mirror into MNR} -400 -340 0 0 0.2 0.2 {}
T {LATCH: NAND pair set by the comparator and cleared by PRE_N, so DONE stays up after the wordline is released until precharge restores RBL} -400 -320 0 0 0.2 0.2 {}
T {LATCH: L = 0.3 um NMOS for speed at ss_cold, widths sized for the 2/0.3 um input pair of the DONE level shifter} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DWL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=EN}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=DWL}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPEB l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=EN_N}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNEB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=EN_N}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=RBL}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN1B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l94 lab=OUT}
C {lab_pin.sym} 380 250 0 0 {name=l95 lab=RBL}
C {lab_pin.sym} 420 280 0 1 {name=l96 lab=TAIL}
C {lab_pin.sym} 420 250 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=MIRROR}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=RBLB}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNT l=0.3u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=HEAD}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=MIRROR}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=MIRROR}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l33 lab=HEAD}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=MIRROR}
C {lab_pin.sym} 820 30 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNR l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=EN_N}
C {lab_pin.sym} 920 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=SET_N}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNS l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=SET_N}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPLA l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=SET_N}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=DONE_V}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPLB l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=DONE_VN}
C {lab_pin.sym} 1320 30 0 1 {name=l55 lab=DONE_V}
C {lab_pin.sym} 1320 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNLA l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=DONE_V}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=SET_N}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=XA}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNLB l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l61 lab=XA}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=DONE_VN}
C {lab_pin.sym} 1520 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPMA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=DONE_V}
C {lab_pin.sym} 1620 30 0 1 {name=l67 lab=DONE_VN}
C {lab_pin.sym} 1620 0 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPMB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=PRE_N}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=DONE_VN}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNMA l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l73 lab=DONE_VN}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=DONE_V}
C {lab_pin.sym} 1820 30 0 1 {name=l75 lab=XB}
C {lab_pin.sym} 1820 0 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MNMB l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l77 lab=XB}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=PRE_N}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MPH l=0.3u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 680 250 0 0 {name=l91 lab=EN_N}
C {lab_pin.sym} 720 280 0 1 {name=l92 lab=HEAD}
C {lab_pin.sym} 720 250 0 1 {name=l93 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=RBL}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=RBLB}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=DWL}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=DONE_V}
C {iopin.sym} -500 -200 0 0 {name=p5 lab=DONE_VN}
C {iopin.sym} -500 -180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=VSS}
