Design review table
===================

One line per finding of the review of the plan. "Covered by" names the bench
or run; where a part is not built yet, that is said. Only what was run is
called covered.

======  ==========================================  ========  =================================================  ======================================
Case    Failing case                                Severity  Fix                                                Covered by
======  ==========================================  ========  =================================================  ======================================
R1-R9   findings of the plan's review               --        not yet entered line by line                       open: each line still to be written
M1      opening the cross-coupling removed the Gf   major     gfsw puts dummy MIM loads on the integrator        modecap bench: 0.0014 % at tt
        input capacitance, so trim and normal                 nodes through equal switches in test mode          (schematic); goal max 0.25 %
        mode saw different node capacitance
A1      NMOS input pair: intrinsic gain about 30    major     PMOS input pair with bulk on source, cascoded      ota bench: Gm*Rout 41.5 dB at tt,
        at L = 2 um, too low for Gm*Rout                      NMOS sinks; vcm set from a PMOS replica            below the plan's 46 dB, still open
======  ==========================================  ========  =================================================  ======================================
