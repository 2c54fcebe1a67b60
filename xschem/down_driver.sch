v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {down driver for a VDDL control: the NMOS gate sees 1.08 to 1.32 V, where an lv NMOS at L = 0.13 um drives 206 uA/um at ss_cold against 190 at 0.3 um and leaks 1.27 against 7.20 nA/um at ff_hot, so it takes minimum length} -400 -400 0 0 0.2 0.2 {}
T {PMOS as in the control-line driver. A VDDL high on its gate holds it off with a reverse gate voltage, so it does not leak} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=A}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=Y}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VSS}
