Corner crossings
================

The locked corners move the devices, the passives and the supply together, and
trim each part at its own process before the code is held. A part can also meet
conditions where these do not move together. The crossings below run the
shortest testbench of each block once at such conditions, on the sizes of the
current schematic. They are run by ``make crossings`` and are not part of
sign-off, so a figure out of its limit is recorded here only.

1 Conditions
------------

Crossings 1 to 3 take the device and passive corners of a locked corner at
another supply, temperature or trim code. Crossings 4a to 4d pair the devices
of one side with the resistors and capacitors of the other, and hold the code
that the tester's trim search finds at 1.2 V and 27 C on that part. The ac
testbench runs the search itself, and the other testbenches are given its code.
The stability testbench always reads codes 0000, 1000 and 1111, so it is given
no code. The crossings are listed in the table below.

========  =================================  =======  ========  ==========  =========  =======
Crossing  Conditions                         Devices  R, C      Supply (V)  Temp. (C)  Code
========  =================================  =======  ========  ==========  =========  =======
1         slow and cold                      ss       wcs, wcs  1.08        -40        1111
2         fast and hot at low supply         ff       bcs, bcs  1.08        85         0000
3         fast and cold at high supply       ff       bcs, bcs  1.32        -40        0000
4a        slow devices, fast passives        ss       bcs, bcs  1.20        27         trimmed
4b        fast devices, slow passives        ff       wcs, wcs  1.20        27         trimmed
4c        slow devices, fast passives, cold  ss       bcs, bcs  1.08        -40        trimmed
4d        fast devices, slow passives, hot   ff       wcs, wcs  1.32        85         trimmed
========  =================================  =======  ========  ==========  =========  =======

2 Figures
---------

The table below gives, for every run, the figures that the sign-off rows judge
and a few that the testbenches print beside them, with the limit of the row
where one exists. Bold figures fail that limit. A run that stopped without
figures is marked stopped, and a figure that a run did not print is marked
none. The code of crossings 1 to 3 is held by the trim_force parameter of the
ac testbench and by the code parameter of the others.

======================  ====  =======================  =========  ==========  =========  =======  ======  ========  ======
Figure                  Unit  Limit                    1          2           3          4a       4b      4c        4d
======================  ====  =======================  =========  ==========  =========  =======  ======  ========  ======
Code, held or trimmed                                  1111       0000        0000       0010     1101    0010      1101
Image rejection         dB    at least 30, stretch 33  33.12      35.64       35.54      34.77    33.92   34.75     33.99
Centre frequency        MHz   0.95 to 1.05             **1.092**  0.9554      0.9658     1.02     1.037   1.026     1.029
Passband ripple         dB    at most 1.5              **1.614**  **3.193**   **2.512**  1.208    1.105   1.298     1.053
OTA Gm*Rout             dB    at least 46              54.16      53.28       58.5       55.68    53.76   56.68     52.36
OTA Gm per unit         uS                             3.212      2.298       2.322      2.448    3.05    2.461     3.028
OTA excess phase        deg                            0.224      -0.5628     -0.5793    -0.4602  0.127   -0.4663   0.1383
Bias settling           us    at most 20               14.08      **21.59**   18.8       16.23    10.26   18.19     9.664
Supply current, en low  uA                             0.007269   1.116       0.03874    0.03181  0.1943  0.006936  1.304
Mode capacitance        %     at most 0.25             0.2459     **0.2855**  0.2346     0.2066   0.1929  0.198     0.1794
CMFB phase margin       deg   at least 45              62.23      59.4        61.95      60.58    60.58   62.51     57.9
CMFB loops not judged                                  0          0           0          0        0       0         0
Buffer phase margin     deg   at least 45              67.34      62.96       63.45      63.63    66.62   63.93     66.11
Servo phase margin      deg   at least 45              67.28      55.69       57.31      57.92    66.1    54.9      64.9
======================  ====  =======================  =========  ==========  =========  =======  ======  ========  ======

The worst CMFB phase margin (deg) over the six filter nodes and the servo's
replica outputs at each code of the stability testbench is given in the table
below.

====  =====  =====  =====  =====  =====  =====  =====
Code  1      2      3      4a     4b     4c     4d
====  =====  =====  =====  =====  =====  =====  =====
0000  65.87  59.91  64.08  61.81  63.93  64.08  60.52
1000  63.76  59.4   62.51  60.58  62.03  62.65  58.85
1111  62.23  61.51  61.95  61.03  60.58  62.51  57.9
====  =====  =====  =====  =====  =====  =====  =====

3 Failures
----------

The centre frequency and ripple rows judge a part at the code that its trim
gives. Crossings 1 to 3 hold a code two steps from where that process trims
(1101 at ss, 0010 at ff), so fc moves by about 9 % and the ripple with it.
Those two figures show the response at the ends of the trim range, and a part
never runs there. Every other failure below is listed in signoff/pending.

- At crossing 1 (slow and cold) centre_frequency fails with 1.092 MHz against
  0.95 to 1.05 MHz.
- At crossing 1 (slow and cold) passband_ripple fails with 1.614 dB against at
  most 1.5 dB.
- At crossing 2 (fast and hot at low supply) passband_ripple fails with 3.193
  dB against at most 1.5 dB.
- At crossing 2 (fast and hot at low supply) bias_startup fails with 21.59 us
  against at most 20 us.
- At crossing 2 (fast and hot at low supply) mode_capacitance fails with 0.2855
  % against at most 0.25 %.
- At crossing 3 (fast and cold at high supply) passband_ripple fails with 2.512
  dB against at most 1.5 dB.

4 Runs
------

The tables of this page were written by tools/crossings.py from the runs of 24
December 2026. Each run was made by ``signoff sim CONFIG BENCH --corner CORNER
--samples 0 -j 1`` with the settings below and a run folder of its own. Every
figure comes from the schematic view of the cells, which carries the drawn
wiring of the pole section (cells/cpole_wires.sp). The runs used 1138 s of
processor time in all.

============  ======================  ==============  =====================  =======  =======
Run           Configuration           Corner          Settings               CPU (s)  Outcome
============  ======================  ==============  =====================  =======  =======
1_ac          signoff/cbpf.toml       ss_cold         trim_force=15          22       figures
1_ota         signoff/cbpf.toml       ss_cold         code=15                5        figures
1_startup     signoff/cbpf.toml       ss_cold         code=15                61       figures
1_modecap     signoff/cbpf.toml       ss_cold         code=15                12       figures
1_stability   signoff/cbpf.toml       ss_cold                                57       figures
2_ac          signoff/cbpf.toml       ff_hot          vdd=1.08 trim_force=0  20       figures
2_ota         signoff/cbpf.toml       ff_hot          vdd=1.08 code=0        5        figures
2_startup     signoff/cbpf.toml       ff_hot          vdd=1.08 code=0        46       figures
2_modecap     signoff/cbpf.toml       ff_hot          vdd=1.08 code=0        10       figures
2_stability   signoff/cbpf.toml       ff_hot          vdd=1.08               50       figures
3_ac          signoff/cbpf.toml       ff_cold         trim_force=0           21       figures
3_ota         signoff/cbpf.toml       ff_cold         code=0                 5        figures
3_startup     signoff/cbpf.toml       ff_cold         code=0                 61       figures
3_modecap     signoff/cbpf.toml       ff_cold         code=0                 10       figures
3_stability   signoff/cbpf.toml       ff_cold                                53       figures
4a_ac         signoff/crossings.toml  ss_rcfast                              52       figures
4a_ota        signoff/crossings.toml  ss_rcfast       code=2                 5        figures
4a_startup    signoff/crossings.toml  ss_rcfast       code=2                 60       figures
4a_modecap    signoff/crossings.toml  ss_rcfast       code=2                 10       figures
4a_stability  signoff/crossings.toml  ss_rcfast                              52       figures
4b_ac         signoff/crossings.toml  ff_rcslow                              52       figures
4b_ota        signoff/crossings.toml  ff_rcslow       code=13                5        figures
4b_startup    signoff/crossings.toml  ff_rcslow       code=13                56       figures
4b_modecap    signoff/crossings.toml  ff_rcslow       code=13                11       figures
4b_stability  signoff/crossings.toml  ff_rcslow                              48       figures
4c_ac         signoff/crossings.toml  ss_rcfast_cold                         55       figures
4c_ota        signoff/crossings.toml  ss_rcfast_cold  code=2                 7        figures
4c_startup    signoff/crossings.toml  ss_rcfast_cold  code=2                 63       figures
4c_modecap    signoff/crossings.toml  ss_rcfast_cold  code=2                 12       figures
4c_stability  signoff/crossings.toml  ss_rcfast_cold                         53       figures
4d_ac         signoff/crossings.toml  ff_rcslow_hot                          48       figures
4d_ota        signoff/crossings.toml  ff_rcslow_hot   code=13                5        figures
4d_startup    signoff/crossings.toml  ff_rcslow_hot   code=13                52       figures
4d_modecap    signoff/crossings.toml  ff_rcslow_hot   code=13                9        figures
4d_stability  signoff/crossings.toml  ff_rcslow_hot                          45       figures
============  ======================  ==============  =====================  =======  =======
