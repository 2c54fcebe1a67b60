v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write footer: one NMOS under the data devices of all 16 write drivers, gated by WE on VDDL, so in standby each pull-down stack holds two off devices in series against its bitline at VDD} -400 -400 0 0 0.2 0.2 {}
T {1/0.13 um: with 1.08 V or more on its gate it carries one bitline's write current with a drop of a few mV, and WE reaches it one stage before WSEL rises} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNFOOT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=FOOT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=FOOT}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=WE}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VSS}
