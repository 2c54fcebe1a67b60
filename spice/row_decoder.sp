.subckt row_decoder A0 A0B A1 A1B A2 A2B A3 A3B WLE_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VBOOST VDD VSS
* PREDECODERS
xlow0 A0 A1 LOW0 VDD VSS nor2
xlow1 A0B A1 LOW1 VDD VSS nor2
xlow2 A0 A1B LOW2 VDD VSS nor2
xlow3 A0B A1B LOW3 VDD VSS nor2
xhigh0 A2 A3 HIGH0 VDD VSS nor2
xhigh1 A2B A3 HIGH1 VDD VSS nor2
xhigh2 A2 A3B HIGH2 VDD VSS nor2
xhigh3 A2B A3B HIGH3 VDD VSS nor2
* WORDLINE ENABLE
* Three drivers side by side carry WLE to the 17 row gates. With one, WLE rose 3.5 ns after WLE_N at ss_cold
* and its slope slowed every row gate, and the third driver still took 1 ns off the wordline.
xenable WLE_N WLE VDD VSS driver
xenable_second WLE_N WLE VDD VSS driver
xenable_third WLE_N WLE VDD VSS driver
* ROW GATES AND DRIVERS
xgate0 WLE LOW0 HIGH0 SEL_N0 VDD VSS nand3
xdriver0 SEL_N0 WL0 VBOOST VDD VSS row_driver
xgate1 WLE LOW1 HIGH0 SEL_N1 VDD VSS nand3
xdriver1 SEL_N1 WL1 VBOOST VDD VSS row_driver
xgate2 WLE LOW2 HIGH0 SEL_N2 VDD VSS nand3
xdriver2 SEL_N2 WL2 VBOOST VDD VSS row_driver
xgate3 WLE LOW3 HIGH0 SEL_N3 VDD VSS nand3
xdriver3 SEL_N3 WL3 VBOOST VDD VSS row_driver
xgate4 WLE LOW0 HIGH1 SEL_N4 VDD VSS nand3
xdriver4 SEL_N4 WL4 VBOOST VDD VSS row_driver
xgate5 WLE LOW1 HIGH1 SEL_N5 VDD VSS nand3
xdriver5 SEL_N5 WL5 VBOOST VDD VSS row_driver
xgate6 WLE LOW2 HIGH1 SEL_N6 VDD VSS nand3
xdriver6 SEL_N6 WL6 VBOOST VDD VSS row_driver
xgate7 WLE LOW3 HIGH1 SEL_N7 VDD VSS nand3
xdriver7 SEL_N7 WL7 VBOOST VDD VSS row_driver
xgate8 WLE LOW0 HIGH2 SEL_N8 VDD VSS nand3
xdriver8 SEL_N8 WL8 VBOOST VDD VSS row_driver
xgate9 WLE LOW1 HIGH2 SEL_N9 VDD VSS nand3
xdriver9 SEL_N9 WL9 VBOOST VDD VSS row_driver
xgate10 WLE LOW2 HIGH2 SEL_N10 VDD VSS nand3
xdriver10 SEL_N10 WL10 VBOOST VDD VSS row_driver
xgate11 WLE LOW3 HIGH2 SEL_N11 VDD VSS nand3
xdriver11 SEL_N11 WL11 VBOOST VDD VSS row_driver
xgate12 WLE LOW0 HIGH3 SEL_N12 VDD VSS nand3
xdriver12 SEL_N12 WL12 VBOOST VDD VSS row_driver
xgate13 WLE LOW1 HIGH3 SEL_N13 VDD VSS nand3
xdriver13 SEL_N13 WL13 VBOOST VDD VSS row_driver
xgate14 WLE LOW2 HIGH3 SEL_N14 VDD VSS nand3
xdriver14 SEL_N14 WL14 VBOOST VDD VSS row_driver
xgate15 WLE LOW3 HIGH3 SEL_N15 VDD VSS nand3
xdriver15 SEL_N15 WL15 VBOOST VDD VSS row_driver
* DUMMY WORDLINE
* Inputs B and C are tied high, so the dummy follows WLE alone and falls with the selected row.
xgate_dummy WLE VDD VDD SEL_N_DUMMY VDD VSS nand3
xdriver_dummy SEL_N_DUMMY DWL VBOOST VDD VSS row_driver
.ends

* DUMMY ROW
* The macro's dummy row is drawn in the core. Block benches put this copy on DWL instead. Its access devices
* end on diffusions of their own, as in the core.
.subckt dummy_row DWL VDD VSS
xdummy0 BL0 BLB0 DWL VDD VSS bitcell
xdummy1 BL1 BLB1 DWL VDD VSS bitcell
xdummy2 BL2 BLB2 DWL VDD VSS bitcell
xdummy3 BL3 BLB3 DWL VDD VSS bitcell
xdummy4 BL4 BLB4 DWL VDD VSS bitcell
xdummy5 BL5 BLB5 DWL VDD VSS bitcell
xdummy6 BL6 BLB6 DWL VDD VSS bitcell
xdummy7 BL7 BLB7 DWL VDD VSS bitcell
xdummy8 BL8 BLB8 DWL VDD VSS bitcell
xdummy9 BL9 BLB9 DWL VDD VSS bitcell
xdummy10 BL10 BLB10 DWL VDD VSS bitcell
xdummy11 BL11 BLB11 DWL VDD VSS bitcell
xdummy12 BL12 BLB12 DWL VDD VSS bitcell
xdummy13 BL13 BLB13 DWL VDD VSS bitcell
xdummy14 BL14 BLB14 DWL VDD VSS bitcell
xdummy15 BL15 BLB15 DWL VDD VSS bitcell
.ends

* WIRES
* Wordline loads as extracted from the drawn core (18.6 fF a row, 24.0 fF on DWL with the replica strap), for benches
* that load the decoder with schematic rows. The macro takes the core's extracted netlist instead.
.subckt row_decoder_wires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DWL VBOOST VSS
cwl0 WL0 VSS 18.6f
cwl1 WL1 VSS 18.6f
cwl2 WL2 VSS 18.6f
cwl3 WL3 VSS 18.6f
cwl4 WL4 VSS 18.6f
cwl5 WL5 VSS 18.6f
cwl6 WL6 VSS 18.6f
cwl7 WL7 VSS 18.6f
cwl8 WL8 VSS 18.6f
cwl9 WL9 VSS 18.6f
cwl10 WL10 VSS 18.6f
cwl11 WL11 VSS 18.6f
cwl12 WL12 VSS 18.6f
cwl13 WL13 VSS 18.6f
cwl14 WL14 VSS 18.6f
cwl15 WL15 VSS 18.6f
cdwl DWL VSS 24.0f
xvboost VBOOST VSS vboost_wires
.ends

* The VBOOST strap runs along the driver column, outside the core.
.subckt vboost_wires VBOOST VSS
cvboost VBOOST VSS 10f
.ends
