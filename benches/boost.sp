sonboost boost bench

.include ../build/xschem/bitcell.spice
.include ../build/xschem/row_driver.spice
.include ../build/xschem/booster.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=0.55

* ROW OF CELLS WITH ITS WIRE
.subckt row_load WL BL VDD VSS
xc0 BL BL WL VDD VSS bitcell
xc1 BL BL WL VDD VSS bitcell
xc2 BL BL WL VDD VSS bitcell
xc3 BL BL WL VDD VSS bitcell
xc4 BL BL WL VDD VSS bitcell
xc5 BL BL WL VDD VSS bitcell
xc6 BL BL WL VDD VSS bitcell
xc7 BL BL WL VDD VSS bitcell
xc8 BL BL WL VDD VSS bitcell
xc9 BL BL WL VDD VSS bitcell
xc10 BL BL WL VDD VSS bitcell
xc11 BL BL WL VDD VSS bitcell
xc12 BL BL WL VDD VSS bitcell
xc13 BL BL WL VDD VSS bitcell
xc14 BL BL WL VDD VSS bitcell
xc15 BL BL WL VDD VSS bitcell
* wordline wire, 16 cells of about 2.5 um on Metal1
cwire WL VSS 6f
.ends

* ONE BOOSTED ROW AT ONE CODE
.subckt slice SEL_N FIRE_N B0 B1 WL VBOOST VDD VSS
xsel SEL_N WL VBOOST VDD VSS row_driver
xrow WL VDD VDD VSS row_load
xdummy SEL_N DWL VBOOST VDD VSS row_driver
xdummyrow DWL VDD VDD VSS row_load
xidle1 VDD idle1 VBOOST VDD VSS row_driver
xidle2 VDD idle2 VBOOST VDD VSS row_driver
xidle3 VDD idle3 VBOOST VDD VSS row_driver
xidle4 VDD idle4 VBOOST VDD VSS row_driver
xidle5 VDD idle5 VBOOST VDD VSS row_driver
xidle6 VDD idle6 VBOOST VDD VSS row_driver
xidle7 VDD idle7 VBOOST VDD VSS row_driver
xidle8 VDD idle8 VBOOST VDD VSS row_driver
xidle9 VDD idle9 VBOOST VDD VSS row_driver
xidle10 VDD idle10 VBOOST VDD VSS row_driver
xidle11 VDD idle11 VBOOST VDD VSS row_driver
xidle12 VDD idle12 VBOOST VDD VSS row_driver
xidle13 VDD idle13 VBOOST VDD VSS row_driver
xidle14 VDD idle14 VBOOST VDD VSS row_driver
xidle15 VDD idle15 VBOOST VDD VSS row_driver
xboost DWL FIRE_N B0 B1 VBOOST VDD VSS booster
* VBOOST wire along the driver column
cwire VBOOST VSS 10f
.ends

* SUPPLY AND DRIVE
vdd vdd 0 {vdd}
vsel sel 0 pwl(0 {vdd} 20n {vdd} 21n 0 160n 0 161n {vdd})
rsel sel sel_n 1k
vfire fire 0 pwl(0 {vdd} 20n {vdd} 21n 0 160n 0 161n {vdd})
rfire fire fire_n 1k

* FOUR CODES
xcode00 sel_n fire_n 0 0 wl00 vb00 vdd 0 slice
xcode01 sel_n fire_n vdd 0 wl01 vb01 vdd 0 slice
xcode10 sel_n fire_n 0 vdd wl10 vb10 vdd 0 slice
xcode11 sel_n fire_n vdd vdd wl11 vb11 vdd 0 slice

.tran 0.1n 180n
.meas tran wl00 avg v(wl00) from=80n to=90n
.meas tran wl01 avg v(wl01) from=80n to=90n
.meas tran wl10 avg v(wl10) from=80n to=90n
.meas tran wl11 avg v(wl11) from=80n to=90n
.meas tran level_mv param='wl10*1000'
.meas tran min_step_mv param='min(min(wl00-wl01, wl01-wl10), wl10-wl11)*1000'
.meas tran fire_time when v(xcode10.xboost.fire)='vdd/2' rise=1
.meas tran fire_ns param='fire_time*1e9'
.meas tran row_at_fire find v(wl10) when v(xcode10.xboost.fire)='vdd/2' rise=1
.meas tran row_at_fire_mv param='row_at_fire*1000'
.meas tran wl10_early avg v(wl10) from=50n to=55n
.meas tran droop_mv param='(wl10-wl10_early)*1000'
.end
