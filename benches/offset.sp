sonboost sense offset bench

.param diff=0
.param common=-30e-3

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vsae sae_source 0 pwl(0 0 12n 0 13n {vddl})
rsae sae_source sae_vddl 1k
xdown sae_vddl sae_n vdd 0 down_driver
* FIRE holds the sense footer on through the whole access.
xfoot foot vddl 0 sense_footer
rcolumn 0 c0 1k
rcolumn_bar vdd c0b 1k

* BITLINES
* Each bitline is fed through 100 kohm so that it floats during the decision as in the
* array, and the sense amplifier's kickback stays in the offset.
vbl bl_source 0 {vdd+common+diff/2}
vblb blb_source 0 {vdd+common-diff/2}
rbl bl_source bl0 100k
rblb blb_source blb0 100k
cbl bl0 0 20f
cblb blb0 0 20f
rbl_idle vdd bl1 100k
rblb_idle vdd blb1 100k
cbl_idle bl1 0 20f
cblb_idle blb1 0 20f

* MUX, SENSE AMPLIFIER AND ITS LOAD
xmux bl0 blb0 bl1 blb1 c0 c0b sbl sblb vdd column_mux
xenable sae_n 0 sae vdd 0 sense_enable
xsense sbl sblb sae set_n reset_n foot vdd 0 sense_amp
cfoot foot 0 12f
cset_n set_n 0 6f
creset_n reset_n 0 6f
xoutput set_n vdd vdd vdd vdd vdd vdd vdd reset_n vdd vdd vdd vdd vdd vdd vdd dout_v dout_vn vdd 0 output_latch

.tran 10p 60n

* BISECTION OVER THE DIFFERENTIAL
* A run whose SET_N ends lower read BL above BLB, so the trip point lies below that
* differential. The two outputs are compared rather than held to a threshold, because a
* decision near the trip point may not regenerate fully within the run.
.control
set num_threads=1
let low = -60e-3
let high = 60e-3
repeat 14
  let middle = (low + high) / 2
  alterparam diff = $&middle
  reset
  run
  let last = length(time) - 1
  if v(set_n)[last] < v(reset_n)[last]
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let offset = 1000 * (low + high) / 2
echo offset_mv = $&offset

* DECISION TIME AT THE SMALLEST SPECIFIED SIGNAL
alterparam diff = 100e-3
reset
run
meas tran sense_enable_time when v(sae) = 'vdd/2' rise=1
meas tran decision_time when v(set_n) = 'vdd/2' fall=1
let decision = 1e9 * (decision_time - sense_enable_time)
echo decision_ns = $&decision
.endc

.end
