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

   Read of a 1 at tt, 0.55 V, code 10. The edge times (ns after CLK, printed under the traces) are
   the 0.55 V crossings of the committed read bench on the schematic, run inside the model bench
   (``signoff sim model/model.toml model --corner tt --samples 0``, commit d739138). The traces are
   a sketch through those times. The read bench leaves no waveform, because signoff runs ngspice in
   batch without a raw file. The wordline's fall and release are drawn from the plan's order of
   events, not measured, and the controls' release at the falling edge (100 ns) lies off the plot.

.. figure:: datasheet_write.png
   :width: 600px

   Write of a 0, sketched from the plan's order of events. Nothing in this figure is measured and
   its time axis is not to scale.

Electrical figures
------------------

Each figure below comes from the run named in its table. The schematic figures carry estimated
wire loads, and the drawn core's leakage comes from its extracted layout. The specification binds
read access at ss_cold alone. At tt and 0.55 V the same run's read took 19.6 ns.

.. BEGIN GENERATED summary

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Worst figure of each row, whole run on commit fc4fe0c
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
     - 0
     - tt vdd=0.55
     - at most 0
     - met
     - schematic
   * - pattern errors, every corner
     - ``pattern_corners``
     - no figure
     -  
     - at most 0
     - no figure
     -  
   * - read access, CLK to DOUT
     - ``read_access``
     - 70.5 ns
     - ss_cold vdd=0.55 vddl=1.32
     - at most 60 ns
     - missed
     - schematic
   * - bitline differential at SAE
     - ``bitline_differential``
     - 144.7 mV
     - ss_cold vdd=0.55
     - at least 100 mV
     - met
     - schematic
   * - SAE after the replica trips
     - ``sense_after_replica``
     - 0.538 ns
     - ff_hot vdd=0.75
     - at least 0 ns
     - met
     - schematic
   * - sense offset sigma, 30 samples
     - ``sense_offset_sigma``
     - 5.72 mV
     - tt, sigma of 30 samples
     - at most 15 mV
     - met
     - schematic
   * - boost level, code 10
     - ``boost_level``
     - -68.5 mV
     - ff_hot vdd=0.55
     - -150 to -50 mV
     - met
     - schematic
   * - selected wordline at SAE, code 10
     - ``boost_hold``
     - -73.6 mV
     - ff_hot vdd=0.55
     - -150 to -50 mV
     - met
     - schematic
   * - boost sigma, 30 samples
     - ``boost_sigma``
     - 0.489 mV
     - tt, sigma of 30 samples
     - at most 15 mV
     - met
     - schematic
   * - smallest code step
     - ``boost_monotonic``
     - 25.2 mV
     - ff_hot vdd=0.55
     - at least 1 mV
     - met
     - schematic
   * - selected wordline at code 00
     - ``boost_code_00``
     - 0.040 mV
     - ff_hot vdd=0.55
     - -10 to 10 mV
     - met
     - schematic
   * - selected wordline at FIRE
     - ``boost_row_at_fire``
     - 17.3 mV
     - ff_hot vdd=0.75
     - -30 to 30 mV
     - met
     - schematic
   * - cells wrong, 200 samples
     - ``cell_failures``
     - 2
     - fs_hot vdd=0.55 sample 110
     - at most 0
     - missed in 2 of 200 samples at fs_hot
     - schematic
   * - DONE pulse over flip time, 200 samples
     - ``write_pulse_margin``
     - no figure
     -  
     - at least 2
     - no figure
     -  
   * - DONE pulse over flip time, 30 samples
     - ``write_pulse_margin_fast``
     - 2.81
     - ff_hot vdd=0.75 sample 15
     - at least 2
     - met
     - schematic
   * - cells wrong, 30 samples
     - ``cell_failures_fast``
     - 0
     - ff_hot vdd=0.75 sample 1
     - at most 0
     - met
     - schematic
   * - standby leakage a bit, VDD
     - ``standby_leakage``
     - 3.92 nA
     - ff_hot
     - at most 3 nA
     - missed
     - schematic
   * - drawn core leakage a bit, extracted
     - ``array_leakage``
     - 1.67 nA
     - ff_hot
     - at most 3 nA
     - met
     - extracted layout
   * - active power, both rails, 5 MHz
     - ``active_power``
     - 4.48 uW
     - tt vdd=0.6
     - at most 5 uW
     - met
     - schematic
   * - power-up errors
     - ``powerup_errors``
     - no figure
     -  
     - at most 0
     - no figure
     -  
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
fc4fe0c:

- Read access at ss_cold and 0.55 V is 70.5 ns against the 60 ns limit, with every read right.
- Standby leakage at ff_hot is 3.92 nA a bit against 3 nA. The cells take about 1.5 nA of it and
  the periphery about 2.3 nA.
- In 200 mismatch samples at fs_hot, two samples had wrong cells, because the written cell did not
  flip within the DONE pulse. sf_cold had none in 200 samples.
- The 200-sample DONE pulse row has no figure, because those two writes never flipped and so gave
  no flip time. Over the other samples fs_hot went down to 1.22 against 2, and sf_cold kept at
  least 3.04.
- The 128-access pattern ran with 0 errors at tt, ss_cold and ff_hot. It gave no figure at sf_cold
  and fs_hot, where its transient stopped on a collapsed time step. The power-up bench gave no figure at ss_cold, where the operating point fails, and
  read every preset cell back at the other four corners.

.. BEGIN GENERATED corners

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Figures at each corner, whole run on commit fc4fe0c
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
     - 70.5 (missed)
     -  
     -  
     -  
     - at most 60 ns
   * - bitline differential at SAE (mV)
     - 0.55
     - 183.6
     - 144.7
     - 230.1
     - 198.4
     - 197.4
     - at least 100 mV
   * - bitline differential at SAE (mV)
     - 0.75
     - 315.5
     - 270.1
     - 363.2
     - 313.0
     - 324.6
     - at least 100 mV
   * - SAE after the replica trips (ns)
     - 0.55
     - 1.75
     - 5.93
     - 0.843
     - 1.59
     - 1.67
     - at least 0 ns
   * - SAE after the replica trips (ns)
     - 0.75
     - 0.756
     - 1.20
     - 0.538
     - 0.656
     - 0.884
     - at least 0 ns
   * - boost level, code 10 (mV)
     - 0.55
     - -86.0
     - -93.5
     - -68.5
     - -82.7
     - -83.5
     - -150 to -50 mV
   * - boost level, code 10, margin to the window (mV)
     - 0.55
     - 36.0
     - 43.5
     - 18.5
     - 32.7
     - 33.5
     - at least 15 mV (plan)
   * - boost level, code 10 (mV)
     - 0.75
     - -111.7
     - -122.8
     - -91.8
     - -111.7
     - -109.0
     - -150 to -50 mV
   * - boost level, code 10, margin to the window (mV)
     - 0.75
     - 38.3
     - 27.2
     - 41.8
     - 38.3
     - 41.0
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.55
     - -83.5
     - -91.1
     - -73.6
     - -80.3
     - -83.6
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.55
     - 33.5
     - 41.1
     - 23.6
     - 30.3
     - 33.6
     - at least 15 mV (plan)
   * - selected wordline at SAE, code 10 (mV)
     - 0.75
     - -110.2
     - -119.2
     - -97.8
     - -108.4
     - -108.0
     - -150 to -50 mV
   * - selected wordline at SAE, code 10, margin to the window (mV)
     - 0.75
     - 39.8
     - 30.8
     - 47.8
     - 41.6
     - 42.0
     - at least 15 mV (plan)
   * - selected wordline at FIRE (mV)
     - 0.55
     - 5.63
     - 1.55
     - 9.51
     - 11.3
     - 3.87
     - -30 to 30 mV
   * - selected wordline at FIRE (mV)
     - 0.75
     - 9.28
     - 4.88
     - 17.3
     - 12.2
     - 8.56
     - -30 to 30 mV
   * - selected wordline at code 00 (mV)
     - 0.55
     - 0.0013
     - 0.00064
     - 0.040
     - 0.00072
     - 0.010
     - -10 to 10 mV
   * - selected wordline at code 00 (mV)
     - 0.75
     - 0.00054
     - 6.1e-05
     - 0.020
     - 0.00034
     - 0.0042
     - -10 to 10 mV
   * - smallest code step (mV)
     - 0.55
     - 39.1
     - 44.5
     - 25.2
     - 36.3
     - 37.0
     - at least 1 mV
   * - smallest code step (mV)
     - 0.75
     - 49.2
     - 56.5
     - 33.8
     - 48.6
     - 46.6
     - at least 1 mV
   * - sense offset sigma, 30 samples (mV)
     -  
     - 5.72
     -  
     -  
     -  
     -  
     - at most 15 mV
   * - boost sigma, 30 samples (mV)
     -  
     - 0.489
     -  
     -  
     -  
     -  
     - at most 15 mV
   * - cells wrong, 200 samples
     - 0.55
     -  
     -  
     -  
     - 0 (worst of 200)
     - 2 (worst of 200, 2 missed)
     - at most 0
   * - cells wrong, 30 samples
     - 0.75
     -  
     -  
     - 0 (worst of 30)
     -  
     -  
     - at most 0
   * - DONE pulse over flip time, 30 samples
     - 0.75
     -  
     -  
     - 2.81 (worst of 30)
     -  
     -  
     - at least 2
   * - standby leakage a bit, VDD (nA)
     -  
     -  
     -  
     - 3.92 (missed)
     -  
     -  
     - at most 3 nA
   * - drawn core leakage a bit, extracted (nA)
     -  
     - 0.012
     - 0.00018
     - 1.67
     -  
     -  
     - at most 3 nA
   * - active power, both rails, 5 MHz (uW)
     - 0.60
     - 4.48
     -  
     -  
     -  
     -  
     - at most 5 uW
   * - read access, model (ns)
     - 0.55
     - 17.6
     - 58.2
     - 8.22
     -  
     -  
     - none (model)
   * - VDD energy a read, model (fJ)
     - 0.60
     - 250.1
     - 259.7
     - 257.7
     -  
     -  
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

.. list-table:: Safe boost codes against VDD, model, model bench hand runs on commits 40349d4 and d739138 (same circuits)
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
   * - 0.55
     - none
     - -39.1, -86.0, -130.8
     - 2.0e-06
     - none
     - -44.5, -93.5, -140.2
     - 8.6e-04
     - 10, 11
     - -24.7, -67.3, -107.2
     - 8.3e-16
   * - 0.60
     - 10
     - -42.7, -93.8, -142.7
     - 3.3e-12
     - none
     - -48.5, -102.0, -152.9
     - 3.8e-06
     - 10, 11
     - -27.0, -73.4, -117.0
     - 2.2e-18
   * - 0.65
     - 10
     - -46.3, -101.6, -154.6
     - 1.3e-15
     - 10
     - -52.6, -110.5, -165.7
     - 1.7e-09
     - 00, 10, 11
     - -29.2, -79.6, -126.7
     - 1.3e-21
   * - 0.70
     - 10
     - -49.8, -109.4, -166.5
     - 1.4e-18
     - 10
     - -56.6, -119.0, -178.4
     - 1.6e-12
     - 00, 10, 11
     - -31.5, -85.7, -136.5
     - 1.9e-24
   * - 0.75
     - 01, 10
     - -53.4, -117.3, -178.4
     - 5.2e-22
     - 10
     - -60.7, -127.5, -191.2
     - 1.5e-15
     - 00, 10, 11
     - -33.7, -91.8, -146.2
     - 1.6e-27

.. END GENERATED safe codes

Access time against VDD
-----------------------

The model's access is the sum of the plan's steps. Against the transistors it is 17 % fast at
ss_cold and 0.55 V, mostly from clock to wordline, from the dummy wordline to FIRE and from DONE to
SAE, so its figures at ss_cold read short.

.. BEGIN GENERATED access

..
   Written by scripts/datasheet.py; edit the script, not this table.

.. list-table:: Read access at code 10 against VDD in ns, model, model bench hand runs on commits 40349d4 and d739138 (same circuits)
   :header-rows: 1

   * - VDD (V)
     - tt
     - ss_cold
     - ff_hot
   * - 0.55
     - 17.6
     - 58.2
     - 8.22
   * - 0.60
     - 12.1
     - 29.1
     - 6.63
   * - 0.65
     - 8.94
     - 17.6
     - 5.53
   * - 0.70
     - 7.01
     - 12.0
     - 4.74
   * - 0.75
     - 5.73
     - 8.93
     - 4.15
   * - 0.55, transistors at tt
     - 19.6
     -  
     -  
   * - 0.55, transistors at ss_cold
     -  
     - 70.4
     -  
   * - 0.75, transistors at ff_hot
     -  
     -  
     - 4.49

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
