sonboost boost bench

.include ../spice/row_decoder.sp

* ROW OF CELLS
.subckt row_cells WL VDD VSS
xc0 VDD VDD WL VDD VSS bitcell
xc1 VDD VDD WL VDD VSS bitcell
xc2 VDD VDD WL VDD VSS bitcell
xc3 VDD VDD WL VDD VSS bitcell
xc4 VDD VDD WL VDD VSS bitcell
xc5 VDD VDD WL VDD VSS bitcell
xc6 VDD VDD WL VDD VSS bitcell
xc7 VDD VDD WL VDD VSS bitcell
xc8 VDD VDD WL VDD VSS bitcell
xc9 VDD VDD WL VDD VSS bitcell
xc10 VDD VDD WL VDD VSS bitcell
xc11 VDD VDD WL VDD VSS bitcell
xc12 VDD VDD WL VDD VSS bitcell
xc13 VDD VDD WL VDD VSS bitcell
xc14 VDD VDD WL VDD VSS bitcell
xc15 VDD VDD WL VDD VSS bitcell
.ends

* ONE DECODER AT ONE CODE
* The address selects row 0, which carries a row of cells.
.subckt slice WLE_N FIRE_N B0 B1 WL VBOOST VDD VSS
xdecoder VSS VDD VSS VDD VSS VDD VSS VDD WLE_N WL idle1 idle2 idle3 idle4 idle5 idle6 idle7 idle8 idle9 idle10 idle11 idle12 idle13 idle14 idle15 DWL VBOOST VDD VSS row_decoder
xwires WL idle1 idle2 idle3 idle4 idle5 idle6 idle7 idle8 idle9 idle10 idle11 idle12 idle13 idle14 idle15 DWL VBOOST VSS row_decoder_wires
xrow WL VDD VSS row_cells
xdummy DWL VDD VSS dummy_row
xboost DWL FIRE_N B0 B1 VBOOST VDD VSS booster
.ends

* SUPPLY AND DRIVE
vdd vdd 0 {vdd}
vwle wle 0 pwl(0 {vdd} 20n {vdd} 21n 0 160n 0 161n {vdd})
rwle wle wle_n 1k
* FIRE_N is released 10 ns after WLE_N, as in the macro, where DONE releases the row while the boost holds.
vfire fire 0 pwl(0 {vdd} 20n {vdd} 21n 0 170n 0 171n {vdd})
rfire fire fire_n 1k

* FOUR CODES
xcode00 wle_n fire_n 0 0 wl00 vb00 vdd 0 slice
xcode01 wle_n fire_n vdd 0 wl01 vb01 vdd 0 slice
xcode10 wle_n fire_n 0 vdd wl10 vb10 vdd 0 slice
xcode11 wle_n fire_n vdd vdd wl11 vb11 vdd 0 slice

* MEASURING TIME
* The read bench showed FIRE to DONE up to about 22 ns at sf_cold and 30 to 40 ns at ss_cold,
* so every level is taken 40 ns after FIRE. Delay lines give copies of code 10's FIRE 10 ns and
* 40 ns late, because a measure cannot take its time from another measure.
efire fire_copy 0 xcode10.xboost.fire 0 2
rfire_early fire_copy early_line 50
tfire_early early_line 0 fire_early 0 z0=50 td=10n
rload_early fire_early 0 50
rfire_late fire_copy late_line 50
tfire_late late_line 0 fire_late 0 z0=50 td=40n
rload_late fire_late 0 50

* The step limit is 1 ns, not the 0.1 ns print step, which moved the levels by under 2 mV at ff_hot and took
* a quarter of the Newton iterations.
.tran 0.1n 180n 0 1n
.meas tran fire_time when v(xcode10.xboost.fire)='vdd/2' rise=1
.meas tran fire_ns param='fire_time*1e9'
.meas tran row_at_fire find v(wl10) when v(xcode10.xboost.fire)='vdd/2' rise=1
.meas tran row_at_fire_mv param='row_at_fire*1000'

.meas tran wl00 find v(wl00) when v(fire_late)='vdd/2' rise=1
.meas tran wl01 find v(wl01) when v(fire_late)='vdd/2' rise=1
.meas tran wl10 find v(wl10) when v(fire_late)='vdd/2' rise=1
.meas tran wl11 find v(wl11) when v(fire_late)='vdd/2' rise=1
.meas tran level00_mv param='wl00*1000'
.meas tran level_mv param='wl10*1000'
.meas tran margin_low_mv param='wl10*1000 + 150'
.meas tran margin_high_mv param='-50 - wl10*1000'
.meas tran min_step_mv param='min(min(wl00-wl01, wl01-wl10), wl10-wl11)*1000'

.meas tran wl10_deepest min v(wl10) from=0 to=150n
.meas tran wl10_early find v(wl10) when v(fire_early)='vdd/2' rise=1
.meas tran droop_mv param='(wl10-wl10_deepest)*1000'
.meas tran droop_mv_per_ns param='(wl10-wl10_early)*1000/30'

.meas tran release_start find v(wl10) at=159n
.meas tran release_min min v(wl10) from=160n to=170n
.meas tran release_dip_mv param='(release_start-release_min)*1000'
.end
