Design failures
===============

Each note gives what failed, its cause and its fix.

Boost level short of its target
-------------------------------

The first booster, with 2.8 x 2.8 um cap_cmim segments, gave -69 mV at code 10 on the boost bench at tt and 0.55 V, against an aim of -0.17 VDD (-94 mV). The load on VBOOST was about 150 fF, above the 80 to 130 fF of the plan, because the 15 unselected drivers and the dummy row add their junctions. We enlarged each segment to 3.4 x 3.4 um (about 17 fF), which gave -92.8 mV at tt and 0.55 V.

Boost close to its limit at ff_hot and 0.55 V
---------------------------------------------

The boost bench gives -54.3 mV at ff_hot with VDD at 0.55 V, 4 mV inside the -50 mV limit, in the first sign-off run with the enlarged segments. The bcs MIM corner removes 10 % of each segment, which accounts for part of the loss. The rest is not analysed yet. The row is still met, and stays on the list of corner work.
