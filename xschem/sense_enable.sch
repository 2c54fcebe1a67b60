v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NOR2 with wide series PMOS at 6/0.3 um, since SAE carries the tail stack and four reset gates of a sense amplifier and the tail conducts only near the top of its rise. A wider SAE_N device slows SAE_N more than SAE gains, and a wider GROUP_N device delays GROUP_N, which in the read at ss_cold reaches 10 % of VDD only 14 ns before SAE_N falls at this size} -400 -400 0 0 0.2 0.2 {}
T {GROUP_N takes the PMOS at VDD, because it settles with the address and leaves the inner node charged, so only the device that SAE_N turns on lies in the late path} -400 -380 0 0 0.2 0.2 {}
T {L = 0.3 um on the PMOS leaks a fifth of minimum length per um at ff_hot and drives about as much as L = 0.2 um at ss_cold} -400 -340 0 0 0.2 0.2 {}
T {NMOS at L = 0.3 um, both have no voltage across them in standby} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GROUP_N}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SAE_X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPB l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l5 lab=SAE_X}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=SAE_N}
C {lab_pin.sym} 120 30 0 1 {name=l7 lab=SAE}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNA l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=SAE}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=SAE_N}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNB l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=SAE}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=GROUP_N}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=SAE_N}
C {iopin.sym} -500 -280 0 0 {name=p1 lab=GROUP_N}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=SAE}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -500 -220 0 0 {name=p4 lab=VSS}
