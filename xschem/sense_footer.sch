v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense footer: one NMOS under the tails of all eight sense amplifiers, gated on VDDL from FIRE, which is high through the whole access, so in standby the eight tails leak through one off device} -400 -400 0 0 0.2 0.2 {}
T {4/0.13 um: with 1.08 V or more on its gate it drives about forty times one tail's current at ss_cold, so it adds little to the tail's drop} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNFOOT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=FOOT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ON}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=FOOT}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=ON}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VSS}
