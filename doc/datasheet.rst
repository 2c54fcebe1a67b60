sonboost datasheet
==================

sonboost is a 256 x 1 always-on SRAM macro in IHP SG13G2 (sg13_lv MOS). Its 16 x 16 array of 6T
cells has PMOS access transistors, and the selected wordline is pulled below ground by a Miller
booster on cap_cmim. The array and its periphery run on VDD from 0.55 to 0.75 V. The sequencer and
every pin run on the logic rail VDDL from 1.08 to 1.32 V. The macro reads and writes at 5 MHz from
0 to 85 C.

This is a first cut. Its tables are written by ``make datasheet`` (``scripts/datasheet.py``) from the
values of one whole sign-off run, and the prose around them is kept by hand. Every table and figure
names its run and says whether it comes from the model, the schematic or the extracted layout.

Block diagram
-------------

::

    VDDL pins                              |  VDD domain
    CLK RST_N RD WR --> sequencer ---------+--> down inverters --> PRE_N WLE_N SAE_N WE_N FIRE_N OPEN_N
                        (kit stdcells)     |
    ROW COL DIN BOOST ---------------------+--> input latches (open while CLK is low, after precharge restarts)
                                           |        |
                                           |   row decoder, dummy wordline, booster (cap_cmim) on VBOOST
                                           |        | 16 WL + DWL
    DOUT <-- buffer <- level_up <----------+--  16 x 16 6T-PA array          replica column (1 cell on DWL)
                            |              |        |                                  | detector
                            +-- DONE <- level_up <--|----------------------------------+
                                           |   precharge, write drivers, 8 x (2:1 mux, StrongARM), output latch

Only DONE and DOUT cross from VDD to VDDL, each through a cross-coupled level shifter. Every
VDD-side control is active low at its down inverter, so the array sits idle with VDDL absent.

Pins
----

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Dir
     - Rail
     - Function
   * - CLK
     - in
     - VDDL
     - clock, 5 MHz, 50 % duty
   * - RST_N
     - in
     - VDDL
     - asynchronous reset of the sequencer, active low
   * - RD, WR
     - in
     - VDDL
     - strobes, sampled at the rising CLK edge, RD with WR taken as a read
   * - ROW[3:0], COL[3:0]
     - in
     - VDDL
     - address
   * - DIN
     - in
     - VDDL
     - write data
   * - BOOST[1:0]
     - in
     - VDDL
     - boost code, default 10
   * - DOUT
     - out
     - VDDL
     - data of the last read, held until the next read completes
   * - VDD, VDDL, VSS
     - supply
     -
     - array rail, logic rail, ground

.. list-table:: Input timing against the rising CLK edge
   :header-rows: 1

   * - Inputs
     - Setup
     - Hold
   * - ROW, COL, DIN, BOOST, RD, WR
     - 20 ns
     - 0.3 ns

The pattern and read benches drive every input at exactly these limits, with the opposite values
outside the window. Each input passes two delay stages before its latch, so the latch closes before
a change 0.3 ns after the edge can reach it. Hand runs of the read bench at ss_cold, tt and ff_hot
took every input right with these limits. A user who launches the inputs from flops on the same CLK
meets the hold time with a few tenths of a nanosecond of clock-to-output delay.

Operation
---------

A strobe sampled at the rising CLK edge starts an access, which ends by the falling edge. Precharge
fills the low half of the cycle.

- The input latches close at the rising edge. The sequencer releases precharge and asserts WLE, and
  the selected row and the dummy wordline fall together.
- Once the dummy wordline is near ground, FIRE switches the cap_cmim segments that BOOST selects.
  VBOOST, the selected row and the dummy wordline go below ground.
- The replica cell on the dummy wordline discharges the replica bitline, and its detector raises
  DONE_V on VDD, which the level shifter carries to VDDL as DONE.
- DONE releases the wordline for reads and writes alike. For a read it enables the one sense
  amplifier that COL[3:1] selects, and the output latch takes its result onto DOUT.
- For a write, WE enables the selected column's write driver, which pulls one bitline to ground
  while the wordline is down.
- At the falling edge SAE, WE, WLE and FIRE are released first. Precharge restarts after them, and
  the input latches open only after precharge.

.. figure:: datasheet_read.png
   :width: 600px

   Read of a 1 from row 0, column 0 at tt (blue) and ss_cold (red), VDD 0.55 V, code 10, on the
   extracted core with the schematic periphery. The traces come from the waveform bench
   (``make waveforms``, ``signoff sim`` of commit bec9f5c). WL0 is solid and VBOOST dashed, BL0
   solid and BLB0 dashed. At tt FIRE rises 7.0 ns after CLK, DONE_V 11.6 ns, SAE 13.4 ns and DOUT
   17.8 ns. At ss_cold with VDDL at 1.08 V they rise at 19.5, 40.5, 45.9 and 56.4 ns, and the
   wordline reaches -110.7 mV.

.. figure:: datasheet_write.png
   :width: 600px

   Write of a 1 over a stored 0 in row 0, column 0, from the same runs. Q is solid and QB dashed.
   The cell flips 10.2 ns after CLK at tt and 32.1 ns at ss_cold. DONE, which the write hold
   delays in a write, reaches VDDL at 30.3 and 78.3 ns. The wordline is back above half of VDD at
   37.8 and 99.3 ns, so at ss_cold its release ends at the falling CLK edge.

Electrical figures
------------------

Each figure below comes from the run named in its table. The schematic figures carry estimated
wire loads, and the drawn core's leakage comes from its extracted layout. The specification binds
read access at ss_cold alone. At tt and 0.55 V the same run's read took 19.6 ns.

.. BEGIN GENERATED summary

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Worst figure of each row, whole run on a166576, with the boost rows from the boost run on 814bc9f
   :header-rows: 1

   * - Figure
     - Row
     - Worst
     - Where
     - Limit
     - Status
     - Source
   * - pattern errors, tt
     - ``pattern_typical``
     - no figure
     -  
     - at most 0
     - open: no figure at tt: the transient stopped with "timestep too small" at 0.33 us of 26 us (whole run on a166576, extracted core), when a Newton iterate overflowed inside the kit's OSDI models (Design failures, sections Pattern bench time, Pattern on the extracted core and Whole run over its time); it ran to its end with 0 errors on fc4fe0c
     -  
   * - pattern errors, every corner
     - ``pattern_corners``
     - no figure
     -  
     - at most 0
     - open: no figure at any corner: the transient stopped with "timestep too small" at 0.33 us at tt, 11.16 us at ss_cold, 22.0 us at ff_hot, 9.71 us at sf_cold and 6.33 us at fs_hot (whole run on a166576, extracted core), the same collapse as at tt
     -  
   * - read access, CLK to DOUT
     - ``read_access``
     - 74.0 ns
     - ss_cold vdd=0.55 vddl=1.32
     - at most 60 ns
     - missed
     - schematic
   * - bitline differential at SAE
     - ``bitline_differential``
     - 128.5 mV
     - ss_cold vdd=0.55
     - at least 100 mV
     - met
     - schematic
   * - SAE after the replica trips
     - ``sense_after_replica``
     - 0.672 ns
     - ff_hot vdd=0.75
     - at least 0 ns
     - met
     - schematic
   * - sense offset sigma, 30 samples
     - ``sense_offset_sigma``
     - 5.74 mV
     - tt, sigma of 30 samples
     - at most 15 mV
     - met
     - schematic
   * - boost level, code 10
     - ``boost_level``
     - -60.8 mV
     - ff_hot vdd=0.55
     - -150 to -50 mV
     - met
     - schematic
   * - selected wordline at SAE, code 10
     - ``boost_hold``
     - -71.2 mV
     - ff_hot vdd=0.55
     - -150 to -50 mV
     - met
     - schematic
   * - boost sigma, 30 samples
     - ``boost_sigma``
     - 0.653 mV
     - tt, sigma of 30 samples
     - at most 15 mV
     - met
     - schematic
   * - smallest code step
     - ``boost_monotonic``
     - 22.1 mV
     - ff_hot vdd=0.55
     - at least 1 mV
     - met
     - schematic
   * - selected wordline at code 00
     - ``boost_code_00``
     - 0.199 mV
     - ff_hot vdd=0.55
     - -10 to 10 mV
     - met
     - schematic
   * - selected wordline at FIRE
     - ``boost_row_at_fire``
     - 22.6 mV
     - ff_hot vdd=0.75
     - -30 to 30 mV
     - met
     - schematic
   * - cells wrong, 200 samples
     - ``cell_failures``
     - no figure
     -  
     - at most 0
     - open: no failure in any sample that ran (fs_hot 199, sf_cold 198, whole run on a166576), but sample 91 at fs_hot and samples 100 and 187 at sf_cold stopped with "timestep too small" and gave no figure; the read-disturb peak was at most 55.4 mV at sf_cold
     -  
   * - DONE pulse over flip time, 200 samples
     - ``write_pulse_margin``
     - no figure
     -  
     - at least 2
     - open: at least 3.46 at fs_hot and 5.79 at sf_cold in every sample that ran (whole run on a166576), but the same three samples that stopped gave no value
     -  
   * - DONE pulse over flip time, 30 samples
     - ``write_pulse_margin_fast``
     - no figure
     -  
     - at least 2
     - open: at least 9.43 in 29 of 30 ff_hot samples at 0.75 V (whole run on a166576); sample 13 stopped with "timestep too small" at 107 ns and gave no value
     -  
   * - cells wrong, 30 samples
     - ``cell_failures_fast``
     - no figure
     -  
     - at most 0
     - open: no failure in 29 of 30 ff_hot samples at 0.75 V (whole run on a166576); sample 13 stopped with "timestep too small" at 107 ns and gave no value
     -  
   * - standby leakage a bit, VDD
     - ``standby_leakage``
     - 3.39 nA
     - ff_hot
     - at most 3 nA
     - missed
     - schematic
   * - drawn core leakage a bit, extracted
     - ``array_leakage``
     - 1.55 nA
     - ff_hot
     - at most 3 nA
     - met
     - extracted layout
   * - active power, both rails, 5 MHz
     - ``active_power``
     - 3.16 uW
     - tt vdd=0.6
     - at most 5 uW
     - met
     - schematic
   * - power-up errors
     - ``powerup_errors``
     - 1
     - ss_cold
     - at most 0
     - missed
     - schematic
   * - sequencer testbench failures
     - ``logic_bench``
     - 0
     - tt
     - at most 0
     - met
     - command bench
   * - unknown outputs after reset
     - ``logic_reset``
     - 0
     - tt
     - at most 0
     - met
     - command bench
   * - setup slack, routed sequencer
     - ``flow_setup_slack``
     - 0.135 ns
     - tt
     - at least 0 ns
     - met
     - command bench
   * - hold slack, routed sequencer
     - ``flow_hold_slack``
     - 0.194 ns
     - tt
     - at least 0 ns
     - met
     - command bench
   * - routing, antenna and DRC violations
     - ``flow_violations``
     - 0
     - tt
     - at most 0
     - met
     - command bench

.. END GENERATED summary

The missed and empty rows stand in ``signoff/pending``. In plain words, for the whole run on commit
a166576:

- Read access at ss_cold and 0.55 V is 74.0 ns against the 60 ns limit, with every read right.
- Standby leakage at ff_hot is 3.39 nA a bit against 3 nA. The cells take 1.40 nA of it.
- No sample of the 200 at sf_cold or at fs_hot, or of the 30 at ff_hot and 0.75 V, had a wrong cell.
  Three of the 400 and one of the 30 stopped on a collapsed time step and gave no figure, so the
  cell rows stay open. The DONE pulse was at least 3.46 times the flip time at fs_hot.
- The 128-access pattern gave no figure at any corner, where its transient stopped on a collapsed
  time step. The power-up bench read every preset cell back at four corners, and misread one code
  00 read at ss_cold, where the unboosted access is too weak.
- The model lies within 15 % of the transistor read at four corners, and 16.2 % at ss_cold.

.. BEGIN GENERATED corners

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Figures at each corner, whole run on a166576, with the boost rows from the boost run on 814bc9f
   :header-rows: 1

   * - Figure
     - VDD (V)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
   * - read access, CLK to DOUT (ns)
     - 0.55
     -  
     - 74.0 (missed)
     -  
     -  
     -  
     - at most 60 ns
   * - bitline differential at SAE (mV)
     - 0.55
     - 156.5
     - 128.5
     - 192.3
     - 172.3
     - 166.4
     - at least 100 mV
   * - bitline differential at SAE (mV)
     - 0.75
     - 264.5
     - 228.6
     - 300.6
     - 264.6
     - 268.0
     - at least 100 mV
   * - SAE after the replica trips (ns)
     - 0.55
     - 1.78
     - 5.39
     - 1.02
     - 1.73
     - 1.79
     - at least 0 ns
   * - SAE after the replica trips (ns)
     - 0.75
     - 0.873
     - 1.20
     - 0.672
     - 0.708
     - 1.06
     - at least 0 ns
   * - boost level, code 10 (mV)
     - 0.55
     - -79.8
     - -86.8
     - -60.8
     - -74.1
     - -78.0
     - -150 to -50 mV
   * - boost level, code 10, margin to the window (mV)
     - 0.55
     - 29.8
     - 36.8
     - 10.8
     - 24.1
     - 28.0
     - at least 15 mV (plan)
   * - boost level, code 10 (mV)
     - 0.75
     - -103.8
     - -114.3
     - -83.0
     - -102.8
     - -98.8
     - -150 to -50 mV
   * - boost level, code 10, margin to the window (mV)
     - 0.75
     - 46.2
     - 35.7
     - 33.0
     - 47.2
     - 48.8
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.55
     - -81.5
     - -88.4
     - -71.2
     - -78.1
     - -80.9
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.55
     - 31.5
     - 38.4
     - 21.2
     - 28.1
     - 30.9
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.75
     - -105.6
     - -115.0
     - -91.2
     - -105.1
     - -102.4
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.75
     - 44.4
     - 35.0
     - 41.2
     - 44.9
     - 47.6
     - at least 15 mV (plan)
   * - selected wordline at FIRE (mV)
     - 0.55
     - 5.77
     - 2.13
     - 17.4
     - 22.4
     - 3.47
     - -30 to 30 mV
   * - selected wordline at FIRE (mV)
     - 0.75
     - 12.3
     - 5.29
     - 22.6
     - 14.7
     - 10.1
     - -30 to 30 mV
   * - selected wordline at code 00 (mV)
     - 0.55
     - 0.0036
     - 0.0016
     - 0.199
     - 0.0083
     - 0.010
     - -10 to 10 mV
   * - selected wordline at code 00 (mV)
     - 0.75
     - 0.0018
     - 7.8e-05
     - 0.019
     - 0.00023
     - 0.0038
     - -10 to 10 mV
   * - smallest code step (mV)
     - 0.55
     - 36.2
     - 40.5
     - 22.1
     - 30.5
     - 34.8
     - at least 1 mV
   * - smallest code step (mV)
     - 0.75
     - 44.7
     - 52.3
     - 29.0
     - 43.9
     - 40.5
     - at least 1 mV
   * - sense offset sigma, 30 samples (mV)
     -  
     - 5.74
     -  
     -  
     -  
     -  
     - at most 15 mV
   * - boost sigma, 30 samples (mV)
     -  
     - 0.653
     -  
     -  
     -  
     -  
     - at most 15 mV
   * - standby leakage a bit, VDD (nA)
     -  
     -  
     -  
     - 3.39 (missed)
     -  
     -  
     - at most 3 nA
   * - drawn core leakage a bit, extracted (nA)
     -  
     - 0.012
     - 0.00033
     - 1.55
     -  
     -  
     - at most 3 nA
   * - active power, both rails, 5 MHz (uW)
     - 0.60
     - 3.16
     -  
     -  
     -  
     -  
     - at most 5 uW
   * - read access, model (ns)
     - 0.55
     - 18.4
     - 61.9
     - 8.21
     - 18.9
     - 20.8
     - none (model)
   * - VDD energy a read, model (fJ)
     - 0.60
     - 260.6
     - 270.3
     - 268.0
     - 249.1
     - 279.6
     - at most 300 fJ (stretch)

.. END GENERATED corners

A blank cell is a corner at which the row does not run. The model's access and energy lines come
from ``doc/datasheet_model.csv`` (next sections). Each model run was fitted at its corner's own VDD
and is evaluated here at the line's VDD. At tt the model bench's own fit at 0.6 V gives the same
energy within 1 fJ.

.. figure:: datasheet_boost.png
   :width: 600px

   Selected wordline at code 10 against VDD at each corner, on the schematic: the boost bench's
   level (solid) and the read bench's level when SAE rises (dashed), from the values of the run
   named in the tables. The shaded band is the -150 to -50 mV limit.

Boost codes
-----------

The boost level is proportional to VDD and linear in the code, so a code that suits one end of the
supply range can leave the window at the other. Only the default code 10 is bound by the
specification. Code 00 is the unboosted mode, in which FIRE switches no segment and the clamp holds
the selected row at ground.

We call a code safe at a supply when the model puts its level inside -150 to -50 mV (code 00
excepted), keeps both its read-disturb and its write-failure rates under 1e-6 a bit, and finishes
the access within the 100 ns half cycle. The model's margins are static, its sensitivities to each
threshold are unit ones not yet checked against a mismatch run, and it has been fitted at tt,
ss_cold and ff_hot only. The table is therefore a guide for choosing a code, not a guarantee, and the
transistor runs above take precedence where they disagree. At 0.55 V the model finds no safe code
at tt or ss_cold, because it puts code 10's read-disturb rate above 1e-6 a bit, while 200 mismatch
samples of the cell-failure bench at sf_cold showed no read flip. The model is pessimistic there
until its sensitivities are checked. Code 01 stays above -50 mV at ff_hot over the whole supply
range, as the design review found with bcs MIM. sf_cold and fs_hot, where read disturb and write
are hardest, have no model run yet.

.. BEGIN GENERATED safe codes

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Safe boost codes against VDD, model, whole run on a166576
   :header-rows: 1

   * - VDD (V)
     - safe codes, tt
     - levels of 01, 10, 11 at tt (mV)
     - code 10 failure rate a bit at tt
     - safe codes, ss_cold
     - levels of 01, 10, 11 at ss_cold (mV)
     - code 10 failure rate a bit at ss_cold
     - safe codes, ff_hot
     - levels of 01, 10, 11 at ff_hot (mV)
     - code 10 failure rate a bit at ff_hot
     - safe codes, sf_cold
     - levels of 01, 10, 11 at sf_cold (mV)
     - code 10 failure rate a bit at sf_cold
     - safe codes, fs_hot
     - levels of 01, 10, 11 at fs_hot (mV)
     - code 10 failure rate a bit at fs_hot
   * - 0.55
     - 10
     - -34.4, -77.9, -120.2
     - 2.6e-07
     - none
     - -40.5, -86.8, -131.5
     - 2.4e-04
     - 00, 10, 11
     - -18.7, -58.3, -95.9
     - 3.8e-20
     - none
     - -30.8, -74.4, -116.5
     - 7.7e-01
     - 11
     - -33.5, -76.8, -118.7
     - 1.2e-04
   * - 0.60
     - 10, 11
     - -37.5, -85.0, -131.2
     - 1.5e-13
     - 10
     - -44.2, -94.7, -143.4
     - 6.1e-07
     - 00, 10, 11
     - -20.4, -63.6, -104.6
     - 7.9e-24
     - none
     - -33.6, -81.1, -127.0
     - 2.0e-01
     - 11
     - -36.6, -83.8, -129.5
     - 1.5e-06
   * - 0.65
     - 10, 11
     - -40.7, -92.1, -142.1
     - 5.1e-18
     - 10
     - -47.9, -102.6, -155.4
     - 2.8e-10
     - 00, 10, 11
     - -22.1, -68.9, -113.4
     - 4.8e-28
     - 00
     - -36.4, -87.9, -137.6
     - 1.0e-03
     - 10, 11
     - -39.6, -90.7, -140.3
     - 8.6e-09
   * - 0.70
     - 10
     - -43.8, -99.2, -153.0
     - 3.1e-22
     - 10
     - -51.6, -110.5, -167.3
     - 5.5e-14
     - 00, 10, 11
     - -23.8, -74.2, -122.1
     - 1.6e-32
     - 00, 10
     - -39.2, -94.6, -148.2
     - 2.8e-10
     - 10
     - -42.7, -97.7, -151.1
     - 1.9e-11
   * - 0.75
     - 10
     - -46.9, -106.3, -164.0
     - 5.8e-27
     - 01, 10
     - -55.3, -118.4, -179.3
     - 5.1e-18
     - 00, 10, 11
     - -25.5, -79.5, -130.8
     - 1.2e-37
     - 00, 10
     - -42.0, -101.4, -158.8
     - 3.3e-25
     - 10
     - -45.7, -104.7, -161.9
     - 2.1e-14

.. END GENERATED safe codes

Access time against VDD
-----------------------

The model's access is the sum of the plan's steps. Against the transistors it is 17 % fast at
ss_cold and 0.55 V, mostly from clock to wordline, from the dummy wordline to FIRE and from DONE to
SAE, so its figures at ss_cold read short.

.. BEGIN GENERATED access

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Read access at code 10 against VDD in ns, model, whole run on a166576
   :header-rows: 1

   * - VDD (V)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 0.55
     - 18.4
     - 61.9
     - 8.21
     - 18.9
     - 20.8
   * - 0.60
     - 12.6
     - 30.2
     - 6.69
     - 12.0
     - 14.4
   * - 0.65
     - 9.36
     - 18.1
     - 5.64
     - 8.63
     - 10.8
   * - 0.70
     - 7.41
     - 12.6
     - 4.89
     - 6.65
     - 8.62
   * - 0.75
     - 6.16
     - 9.58
     - 4.34
     - 5.46
     - 7.20
   * - 0.55, transistors at tt
     - 21.3
     -  
     -  
     -  
     -  
   * - 0.55, transistors at ss_cold
     -  
     - 73.9
     -  
     -  
     -  
   * - 0.75, transistors at ff_hot
     -  
     -  
     - 4.90
     -  
     -  
   * - 0.55, transistors at sf_cold
     -  
     -  
     -  
     - 21.9
     -  
   * - 0.55, transistors at fs_hot
     -  
     -  
     -  
     -  
     - 22.3

.. END GENERATED access

.. figure:: datasheet_access.png
   :width: 600px

   Read access at code 10 against VDD from the model at tt, ss_cold and ff_hot (lines), with the
   transistor read of the schematic at each run's own VDD (squares), from the same model bench runs
   named in ``doc/datasheet_model.csv``. Codes 01 and 11 differ from each other by under 4 % of it.

Shmoo
-----

The shmoo plot is not made yet, because ``make shmoo`` does not exist.

Regenerating
------------

``make datasheet`` reads ``build/signoff/sonboost/spec/values.csv`` and the drawn core's values
beside it. Another run is given by its values file and its name::

    make datasheet VALUES=path/to/values.csv RUN="whole run on commit abc1234"

The model's figures are read from ``doc/datasheet_model.csv``. To fit them again from model bench
runs, pass the runs' folders::

    python3 scripts/datasheet.py --values VALUES --run NAME --model FOLDER ... --model-run NAME
