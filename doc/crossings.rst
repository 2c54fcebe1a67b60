Crossings
=========

Before the corners count as closed, each block's shortest bench runs once at the crossings that the
ranges allow. These runs are not part of CI. ``make crossings`` runs them from
``crossings/crossings.toml``, which includes ``signoff/sonboost.toml`` and adds one corner for each
case, and ``scripts/crossings.py`` writes this page from what ``signoff sim`` printed.

We chose the cases so that each one moves a single axis of a sign-off corner to the other end of its
range:

- ss and 0 C with bcs MIM in place of wcs (``ss_cold_bcs``). This is also the case of bcs passives
  against ss devices, so it runs once.
- ff and 85 C at 0.55 V in place of 0.75 V (``ff_hot_low``).
- sf at 85 C and fs at 0 C, the skewed corners at the other temperature (``sf_hot``, ``fs_cold``).
- wcs passives against ff devices at 85 C and 0.75 V (``ff_hot_wcs``).
- Code 11 at sf, 0 C and 0.75 V, where the boost is deepest (``sf_cold_high``).
- Code 00 at ``fs_hot`` as the sign-off corner stands.

The benches are ``boost`` (all four codes in one run), ``offset`` (4 mismatch samples, so the
sigma is a rough one) and ``read`` (a read of a 1 and a 0). Every figure is judged against the
specification's row for it. The boost window binds code 10 alone, so the code-11 level is reported
without a limit, and the access time is bound only at ss, 0 C and 0.55 V. A failed run or a missing
figure counts as a failure.

All runs were made on commit ``decabda``.

Cases
-----

.. list-table:: Crossing cases
   :header-rows: 1

   * - Corner
     - Case
     - VDD (V)
     - VDDL (V)
   * - ``ss_cold_bcs``
     - ss, 0 C, bcs MIM, VDDL 1.08 V, also bcs passives against ss devices
     - 0.55
     - 1.08
   * - ``ff_hot_low``
     - ff, 85 C at the low supply, VDDL 1.32 V
     - 0.55
     - 1.32
   * - ``sf_hot``
     - sf, 85 C
     - 0.55
     - 1.32
   * - ``fs_cold``
     - fs, 0 C
     - 0.55
     - 1.08
   * - ``ff_hot_wcs``
     - wcs passives against ff devices, 85 C
     - 0.75
     - 1.32
   * - ``sf_cold_high``
     - sf, 0 C at the high supply, code 11
     - 0.75
     - 1.32
   * - ``fs_hot``
     - fs, 85 C, code 00
     - 0.55
     - 1.08

Results
-------

1 of 49 judged figures fail.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Case
     - Bench
     - Figure
     - Value
     - Limit
     - Verdict
     - Run
   * - ``ss_cold_bcs``
     - boost
     - ``level_mv``
     - -84.46 mV
     - -150 to -50 mV
     - pass
     - 1
   * - ``ss_cold_bcs``
     - boost
     - ``level00_mv``
     - 0.0005135 mV
     - -10 to 10 mV
     - pass
     - 1
   * - ``ss_cold_bcs``
     - boost
     - ``min_step_mv``
     - 39.61 mV
     - at least 1 mV
     - pass
     - 1
   * - ``ss_cold_bcs``
     - boost
     - ``row_at_fire_mv``
     - 1.378 mV
     - -30 to 30 mV
     - pass
     - 1
   * - ``ss_cold_bcs``
     - offset
     - ``offset_mv sigma``
     - 3.04 mV
     - at most 15 mV
     - pass
     - 2
   * - ``ss_cold_bcs``
     - read
     - ``access_ns``
     - 71.64 ns
     - at most 60 ns
     - fail
     - 3
   * - ``ss_cold_bcs``
     - read
     - ``bitline_differential_mv``
     - 138.5 mV
     - at least 100 mV
     - pass
     - 3
   * - ``ss_cold_bcs``
     - read
     - ``wordline_at_sense_mv``
     - -81.79 mV
     - -150 to -50 mV
     - pass
     - 3
   * - ``ss_cold_bcs``
     - read
     - ``sense_after_replica_ns``
     - 5.986 ns
     - at least 0 ns
     - pass
     - 3
   * - ``ff_hot_low``
     - boost
     - ``level_mv``
     - -68.47 mV
     - -150 to -50 mV
     - pass
     - 4
   * - ``ff_hot_low``
     - boost
     - ``level00_mv``
     - 0.04032 mV
     - -10 to 10 mV
     - pass
     - 4
   * - ``ff_hot_low``
     - boost
     - ``min_step_mv``
     - 25.19 mV
     - at least 1 mV
     - pass
     - 4
   * - ``ff_hot_low``
     - boost
     - ``row_at_fire_mv``
     - 9.512 mV
     - -30 to 30 mV
     - pass
     - 4
   * - ``ff_hot_low``
     - offset
     - ``offset_mv sigma``
     - 7.5 mV
     - at most 15 mV
     - pass
     - 5
   * - ``ff_hot_low``
     - read
     - ``access_ns``
     - 8.232 ns
     - none at this case
     - reported
     - 6
   * - ``ff_hot_low``
     - read
     - ``bitline_differential_mv``
     - 230.1 mV
     - at least 100 mV
     - pass
     - 6
   * - ``ff_hot_low``
     - read
     - ``wordline_at_sense_mv``
     - -73.59 mV
     - -150 to -50 mV
     - pass
     - 6
   * - ``ff_hot_low``
     - read
     - ``sense_after_replica_ns``
     - 0.8426 ns
     - at least 0 ns
     - pass
     - 6
   * - ``sf_hot``
     - boost
     - ``level_mv``
     - -78.89 mV
     - -150 to -50 mV
     - pass
     - 7
   * - ``sf_hot``
     - boost
     - ``level00_mv``
     - 0.02017 mV
     - -10 to 10 mV
     - pass
     - 7
   * - ``sf_hot``
     - boost
     - ``min_step_mv``
     - 33.17 mV
     - at least 1 mV
     - pass
     - 7
   * - ``sf_hot``
     - boost
     - ``row_at_fire_mv``
     - 15.36 mV
     - -30 to 30 mV
     - pass
     - 7
   * - ``sf_hot``
     - offset
     - ``offset_mv sigma``
     - 5.78 mV
     - at most 15 mV
     - pass
     - 8
   * - ``sf_hot``
     - read
     - ``access_ns``
     - 12.58 ns
     - none at this case
     - reported
     - 9
   * - ``sf_hot``
     - read
     - ``bitline_differential_mv``
     - 207 mV
     - at least 100 mV
     - pass
     - 9
   * - ``sf_hot``
     - read
     - ``wordline_at_sense_mv``
     - -76.3 mV
     - -150 to -50 mV
     - pass
     - 9
   * - ``sf_hot``
     - read
     - ``sense_after_replica_ns``
     - 1.144 ns
     - at least 0 ns
     - pass
     - 9
   * - ``fs_cold``
     - boost
     - ``level_mv``
     - -87.67 mV
     - -150 to -50 mV
     - pass
     - 10
   * - ``fs_cold``
     - boost
     - ``level00_mv``
     - 0.0007139 mV
     - -10 to 10 mV
     - pass
     - 10
   * - ``fs_cold``
     - boost
     - ``min_step_mv``
     - 40.5 mV
     - at least 1 mV
     - pass
     - 10
   * - ``fs_cold``
     - boost
     - ``row_at_fire_mv``
     - 1.491 mV
     - -30 to 30 mV
     - pass
     - 10
   * - ``fs_cold``
     - offset
     - ``offset_mv sigma``
     - 2.47 mV
     - at most 15 mV
     - pass
     - 11
   * - ``fs_cold``
     - read
     - ``access_ns``
     - 39.41 ns
     - none at this case
     - reported
     - 12
   * - ``fs_cold``
     - read
     - ``bitline_differential_mv``
     - 173.1 mV
     - at least 100 mV
     - pass
     - 12
   * - ``fs_cold``
     - read
     - ``wordline_at_sense_mv``
     - -86.04 mV
     - -150 to -50 mV
     - pass
     - 12
   * - ``fs_cold``
     - read
     - ``sense_after_replica_ns``
     - 2.998 ns
     - at least 0 ns
     - pass
     - 12
   * - ``ff_hot_wcs``
     - boost
     - ``level_mv``
     - -104.3 mV
     - -150 to -50 mV
     - pass
     - 13
   * - ``ff_hot_wcs``
     - boost
     - ``level00_mv``
     - 0.01963 mV
     - -10 to 10 mV
     - pass
     - 13
   * - ``ff_hot_wcs``
     - boost
     - ``min_step_mv``
     - 40.4 mV
     - at least 1 mV
     - pass
     - 13
   * - ``ff_hot_wcs``
     - boost
     - ``row_at_fire_mv``
     - 17.97 mV
     - -30 to 30 mV
     - pass
     - 13
   * - ``ff_hot_wcs``
     - offset
     - ``offset_mv sigma``
     - 10.9 mV
     - at most 15 mV
     - pass
     - 14
   * - ``ff_hot_wcs``
     - read
     - ``access_ns``
     - 4.49 ns
     - none at this case
     - reported
     - 15
   * - ``ff_hot_wcs``
     - read
     - ``bitline_differential_mv``
     - 368.3 mV
     - at least 100 mV
     - pass
     - 15
   * - ``ff_hot_wcs``
     - read
     - ``wordline_at_sense_mv``
     - -109.4 mV
     - -150 to -50 mV
     - pass
     - 15
   * - ``ff_hot_wcs``
     - read
     - ``sense_after_replica_ns``
     - 0.5359 ns
     - at least 0 ns
     - pass
     - 15
   * - ``sf_cold_high``
     - boost
     - ``level_mv``
     - -111.7 mV
     - -150 to -50 mV
     - pass
     - 16
   * - ``sf_cold_high``
     - boost
     - ``level00_mv``
     - 0.0003435 mV
     - -10 to 10 mV
     - pass
     - 16
   * - ``sf_cold_high``
     - boost
     - ``min_step_mv``
     - 48.59 mV
     - at least 1 mV
     - pass
     - 16
   * - ``sf_cold_high``
     - boost
     - ``row_at_fire_mv``
     - 12.21 mV
     - -30 to 30 mV
     - pass
     - 16
   * - ``sf_cold_high``
     - boost
     - ``wl11``
     - -172.2 mV
     - none at this case
     - reported
     - 16
   * - ``fs_hot``
     - boost
     - ``level_mv``
     - -83.49 mV
     - -150 to -50 mV
     - pass
     - 17
   * - ``fs_hot``
     - boost
     - ``level00_mv``
     - 0.01003 mV
     - -10 to 10 mV
     - pass
     - 17
   * - ``fs_hot``
     - boost
     - ``min_step_mv``
     - 37.04 mV
     - at least 1 mV
     - pass
     - 17
   * - ``fs_hot``
     - boost
     - ``row_at_fire_mv``
     - 3.87 mV
     - -30 to 30 mV
     - pass
     - 17

Runs
----

Each run has its folder in ``build/crossings/CORNER_BENCH``. The status is the command's exit code, which is 1 when ``signoff sim`` finds one of its own rows missed.

.. list-table:: Commands
   :header-rows: 1

   * - Run
     - Command
     - Status
   * - 1
     - ``signoff sim crossings/crossings.toml boost --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_boost --at vdd=0.55 --samples 0``
     - 0
   * - 2
     - ``signoff sim crossings/crossings.toml offset --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_offset --at vdd=0.55 --samples 4``
     - 0
   * - 3
     - ``signoff sim crossings/crossings.toml read --corner ss_cold_bcs -j 1 --out build/crossings/ss_cold_bcs_read --at vdd=0.55 --at vddl=1.08 --samples 0``
     - 1
   * - 4
     - ``signoff sim crossings/crossings.toml boost --corner ff_hot_low -j 1 --out build/crossings/ff_hot_low_boost --at vdd=0.55 --samples 0``
     - 0
   * - 5
     - ``signoff sim crossings/crossings.toml offset --corner ff_hot_low -j 1 --out build/crossings/ff_hot_low_offset --at vdd=0.55 --samples 4``
     - 0
   * - 6
     - ``signoff sim crossings/crossings.toml read --corner ff_hot_low -j 1 --out build/crossings/ff_hot_low_read --at vdd=0.55 --at vddl=1.32 --samples 0``
     - 0
   * - 7
     - ``signoff sim crossings/crossings.toml boost --corner sf_hot -j 1 --out build/crossings/sf_hot_boost --at vdd=0.55 --samples 0``
     - 0
   * - 8
     - ``signoff sim crossings/crossings.toml offset --corner sf_hot -j 1 --out build/crossings/sf_hot_offset --at vdd=0.55 --samples 4``
     - 0
   * - 9
     - ``signoff sim crossings/crossings.toml read --corner sf_hot -j 1 --out build/crossings/sf_hot_read --at vdd=0.55 --at vddl=1.32 --samples 0``
     - 0
   * - 10
     - ``signoff sim crossings/crossings.toml boost --corner fs_cold -j 1 --out build/crossings/fs_cold_boost --at vdd=0.55 --samples 0``
     - 0
   * - 11
     - ``signoff sim crossings/crossings.toml offset --corner fs_cold -j 1 --out build/crossings/fs_cold_offset --at vdd=0.55 --samples 4``
     - 0
   * - 12
     - ``signoff sim crossings/crossings.toml read --corner fs_cold -j 1 --out build/crossings/fs_cold_read --at vdd=0.55 --at vddl=1.08 --samples 0``
     - 0
   * - 13
     - ``signoff sim crossings/crossings.toml boost --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_boost --at vdd=0.75 --samples 0``
     - 0
   * - 14
     - ``signoff sim crossings/crossings.toml offset --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_offset --at vdd=0.75 --samples 4``
     - 0
   * - 15
     - ``signoff sim crossings/crossings.toml read --corner ff_hot_wcs -j 1 --out build/crossings/ff_hot_wcs_read --at vdd=0.75 --at vddl=1.32 --samples 0``
     - 0
   * - 16
     - ``signoff sim crossings/crossings.toml boost --corner sf_cold_high -j 1 --out build/crossings/sf_cold_high_boost --at vdd=0.75 --samples 0``
     - 0
   * - 17
     - ``signoff sim crossings/crossings.toml boost --corner fs_hot -j 1 --out build/crossings/fs_hot_boost --at vdd=0.55 --samples 0``
     - 0
