Design failures
===============

Upper band-edge peaking
    Cgs of the input pair against the degeneration resistor gave about 1 deg
    of lag at 1 MHz. Fix: input device 1.5u/1u instead of 3u/2u and a small
    MIM across the sources (8 fF per unit) that puts a zero on the lag.

NMOS input pair gain
    gm/ID tables (tools/gmid.py) gave an NMOS intrinsic gain near 30 at
    L = 2 um. Fix: PMOS input pair.

Comparisons in ngspice control blocks
    ``>`` and ``<`` in ``let`` lines are read as output and input redirection,
    so the start-up and top benches printed empty figures. Fix: ``gt`` and
    ``lt`` everywhere.

Missing include of the switch cell
    filter.inc did not include gfsw.sp, so every filter bench stopped with an
    unknown subcircuit. Fix: include it in filter.inc and stability.sp.

Icarus runs once per ngspice process
    A VVP cannot be rerun in the same ngspice process, so the top bench is two
    decks (calibration, then normal mode with the code written through load).

d_cosim path
    ngspice lower-cases the path string of d_cosim, so top.py copies
    trim_fsm.vvp into the run folder.

Test buffer loop
    The first buffer bench had no loop break; it now reads the open loop as
    H/(1-H). The Miller capacitor went from 1.9 pF to 1.4 pF for a flat
    response, and the tgate NMOS was widened for its on-resistance.

Decisions on a failed operating point
    The trim routine read a nan ratio as "too slow" and went on to print a
    code and figures. Fix: the ratio must lie between 0 and 2, and the run
    stops without figures otherwise. The supply current and the node
    voltages are not yet checked after each operating point.
