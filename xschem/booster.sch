v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DETECT: strong PMOS over a minimum NMOS trips near 0.1 VDD, so FIRE waits for the dummy row to reach ground} -200 -400 0 0 0.2 0.2 {}
T {DELAY: three inverters with L = 0.3 um NMOS cover the residual of the selected row behind the dummy} 160 -400 0 0 0.2 0.2 {}
T {CLAMP: its gate inverter sits on VBOOST, so the clamp is held at VGS = 0 while the boost is below ground} 720 -400 0 0 0.2 0.2 {}
T {SEGMENTS: 2.9 x 2.9 um cap_cmim is about 12.6 fF, one unit against about 125 fF on VBOOST, so code 10 sits near -0.15 VDD} 1200 -400 0 0 0.2 0.2 {}
T {plates fall two inverters after the clamp opens, so no charge escapes through the clamp} 1200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=MPDET l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 1 {name=lMPDETt lab=VDD}
C {lab_pin.sym} -120 -60 0 0 {name=lMPDETg lab=DWL}
C {lab_pin.sym} -80 -30 0 1 {name=lMPDETs lab=DET}
C {lab_pin.sym} -80 -60 0 1 {name=lMPDETb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MNDET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 1 {name=lMNDETt lab=DET}
C {lab_pin.sym} -120 60 0 0 {name=lMNDETg lab=DWL}
C {lab_pin.sym} -80 90 0 1 {name=lMNDETs lab=VSS}
C {lab_pin.sym} -80 60 0 1 {name=lMNDETb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=lMPD1t lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=lMPD1g lab=DET}
C {lab_pin.sym} 20 -30 0 1 {name=lMPD1s lab=D1}
C {lab_pin.sym} 20 -60 0 1 {name=lMPD1b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MND1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMND1t lab=D1}
C {lab_pin.sym} -20 60 0 0 {name=lMND1g lab=DET}
C {lab_pin.sym} 20 90 0 1 {name=lMND1s lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=lMND1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=lMPD2t lab=VDD}
C {lab_pin.sym} 80 -60 0 0 {name=lMPD2g lab=D1}
C {lab_pin.sym} 120 -30 0 1 {name=lMPD2s lab=D2}
C {lab_pin.sym} 120 -60 0 1 {name=lMPD2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MND2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=lMND2t lab=D2}
C {lab_pin.sym} 80 60 0 0 {name=lMND2g lab=D1}
C {lab_pin.sym} 120 90 0 1 {name=lMND2s lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=lMND2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPD3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=lMPD3t lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=lMPD3g lab=D2}
C {lab_pin.sym} 220 -30 0 1 {name=lMPD3s lab=D3}
C {lab_pin.sym} 220 -60 0 1 {name=lMPD3b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MND3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=lMND3t lab=D3}
C {lab_pin.sym} 180 60 0 0 {name=lMND3g lab=D2}
C {lab_pin.sym} 220 90 0 1 {name=lMND3s lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=lMND3b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=MPF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=lMPF1t lab=VDD}
C {lab_pin.sym} 280 -140 0 0 {name=lMPF1g lab=FIRE_N}
C {lab_pin.sym} 320 -110 0 1 {name=lMPF1s lab=FP}
C {lab_pin.sym} 320 -140 0 1 {name=lMPF1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=lMPF2t lab=FP}
C {lab_pin.sym} 280 -60 0 0 {name=lMPF2g lab=D3}
C {lab_pin.sym} 320 -30 0 1 {name=lMPF2s lab=FIRE}
C {lab_pin.sym} 320 -60 0 1 {name=lMPF2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNF1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=lMNF1t lab=FIRE}
C {lab_pin.sym} 280 60 0 0 {name=lMNF1g lab=FIRE_N}
C {lab_pin.sym} 320 90 0 1 {name=lMNF1s lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=lMNF1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNF2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=lMNF2t lab=FIRE}
C {lab_pin.sym} 380 60 0 0 {name=lMNF2g lab=D3}
C {lab_pin.sym} 420 90 0 1 {name=lMNF2s lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=lMNF2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MPCG l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=lMPCGt lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=lMPCGg lab=FIRE}
C {lab_pin.sym} 620 -30 0 1 {name=lMPCGs lab=CG}
C {lab_pin.sym} 620 -60 0 1 {name=lMPCGb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNCG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=lMNCGt lab=CG}
C {lab_pin.sym} 580 60 0 0 {name=lMNCGg lab=FIRE}
C {lab_pin.sym} 620 90 0 1 {name=lMNCGs lab=VBOOST}
C {lab_pin.sym} 620 60 0 1 {name=lMNCGb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=MCLAMP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=lMCLAMPt lab=VBOOST}
C {lab_pin.sym} 680 60 0 0 {name=lMCLAMPg lab=CG}
C {lab_pin.sym} 720 90 0 1 {name=lMCLAMPs lab=VSS}
C {lab_pin.sym} 720 60 0 1 {name=lMCLAMPb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=lMPE1t lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=lMPE1g lab=FIRE}
C {lab_pin.sym} 820 -30 0 1 {name=lMPE1s lab=E1}
C {lab_pin.sym} 820 -60 0 1 {name=lMPE1b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNE1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=lMNE1t lab=E1}
C {lab_pin.sym} 780 60 0 0 {name=lMNE1g lab=FIRE}
C {lab_pin.sym} 820 90 0 1 {name=lMNE1s lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=lMNE1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=lMPE2t lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=lMPE2g lab=E1}
C {lab_pin.sym} 920 -30 0 1 {name=lMPE2s lab=E2}
C {lab_pin.sym} 920 -60 0 1 {name=lMPE2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNE2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=lMNE2t lab=E2}
C {lab_pin.sym} 880 60 0 0 {name=lMNE2g lab=E1}
C {lab_pin.sym} 920 90 0 1 {name=lMNE2s lab=VSS}
C {lab_pin.sym} 920 60 0 1 {name=lMNE2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MPS0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=lMPS0At lab=VDD}
C {lab_pin.sym} 980 -60 0 0 {name=lMPS0Ag lab=E2}
C {lab_pin.sym} 1020 -30 0 1 {name=lMPS0As lab=PLATE0}
C {lab_pin.sym} 1020 -60 0 1 {name=lMPS0Ab lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MPS0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=lMPS0Bt lab=VDD}
C {lab_pin.sym} 1080 -60 0 0 {name=lMPS0Bg lab=B0}
C {lab_pin.sym} 1120 -30 0 1 {name=lMPS0Bs lab=PLATE0}
C {lab_pin.sym} 1120 -60 0 1 {name=lMPS0Bb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MNS0A l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=lMNS0At lab=PLATE0}
C {lab_pin.sym} 980 60 0 0 {name=lMNS0Ag lab=E2}
C {lab_pin.sym} 1020 90 0 1 {name=lMNS0As lab=S0}
C {lab_pin.sym} 1020 60 0 1 {name=lMNS0Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MNS0B l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=lMNS0Bt lab=S0}
C {lab_pin.sym} 980 160 0 0 {name=lMNS0Bg lab=B0}
C {lab_pin.sym} 1020 190 0 1 {name=lMNS0Bs lab=VSS}
C {lab_pin.sym} 1020 160 0 1 {name=lMNS0Bb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MPS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=lMPS1At lab=VDD}
C {lab_pin.sym} 1180 -60 0 0 {name=lMPS1Ag lab=E2}
C {lab_pin.sym} 1220 -30 0 1 {name=lMPS1As lab=PLATE1}
C {lab_pin.sym} 1220 -60 0 1 {name=lMPS1Ab lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=MPS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=lMPS1Bt lab=VDD}
C {lab_pin.sym} 1280 -60 0 0 {name=lMPS1Bg lab=B1}
C {lab_pin.sym} 1320 -30 0 1 {name=lMPS1Bs lab=PLATE1}
C {lab_pin.sym} 1320 -60 0 1 {name=lMPS1Bb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNS1A l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=lMNS1At lab=PLATE1}
C {lab_pin.sym} 1180 60 0 0 {name=lMNS1Ag lab=E2}
C {lab_pin.sym} 1220 90 0 1 {name=lMNS1As lab=S1}
C {lab_pin.sym} 1220 60 0 1 {name=lMNS1Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MNS1B l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=lMNS1Bt lab=S1}
C {lab_pin.sym} 1180 160 0 0 {name=lMNS1Bg lab=B1}
C {lab_pin.sym} 1220 190 0 1 {name=lMNS1Bs lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=lMNS1Bb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MPS2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=lMPS2At lab=VDD}
C {lab_pin.sym} 1380 -60 0 0 {name=lMPS2Ag lab=E2}
C {lab_pin.sym} 1420 -30 0 1 {name=lMPS2As lab=PLATE2}
C {lab_pin.sym} 1420 -60 0 1 {name=lMPS2Ab lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=lMPS2Bt lab=VDD}
C {lab_pin.sym} 1480 -60 0 0 {name=lMPS2Bg lab=B1}
C {lab_pin.sym} 1520 -30 0 1 {name=lMPS2Bs lab=PLATE2}
C {lab_pin.sym} 1520 -60 0 1 {name=lMPS2Bb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=MNS2A l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=lMNS2At lab=PLATE2}
C {lab_pin.sym} 1380 60 0 0 {name=lMNS2Ag lab=E2}
C {lab_pin.sym} 1420 90 0 1 {name=lMNS2As lab=S2}
C {lab_pin.sym} 1420 60 0 1 {name=lMNS2Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=MNS2B l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=lMNS2Bt lab=S2}
C {lab_pin.sym} 1380 160 0 0 {name=lMNS2Bg lab=B1}
C {lab_pin.sym} 1420 190 0 1 {name=lMNS2Bs lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=lMNS2Bb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C0 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=lC0t lab=VBOOST}
C {lab_pin.sym} 1000 330 0 1 {name=lC0b lab=PLATE0}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C1 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=lC1t lab=VBOOST}
C {lab_pin.sym} 1200 330 0 1 {name=lC1b lab=PLATE1}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C2 model=cap_cmim w=2.9e-6 l=2.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=lC2t lab=VBOOST}
C {lab_pin.sym} 1400 330 0 1 {name=lC2b lab=PLATE2}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=DWL}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=FIRE_N}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=B0}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=B1}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=VBOOST}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=VSS}
