Model sweeps
============

The linear model of model/cbpf_model.py is swept here over every trim code,
over passive corners away from the centre and over a Monte Carlo of the
mismatch. Its unit OTA, MIM, wiring and switch readings come from schematic
runs of the model bench at each corner, and the mismatch spreads from schematic
runs of the kit's mismatch models, so every figure below is a figure of the
model unless it is marked as the transistors'.

1 Runs
------

The figures come from `make sweeps (tools/sweeps.py --samples 30 --count 10000
--jobs 2)` of 24 December 2026, which took 29 CPU-minutes in 19 signoff sim
runs of one ngspice process each, at most 2 at a time. The Monte Carlo draws
10000 samples at each corner with seed 1. The extra corners and the mismatch
bench are in build/sweeps/sweeps.toml, which the script writes from
signoff/cbpf.limits.toml and signoff/cbpf.toml.

2 Trim codes at the locked corners
----------------------------------

The model's centre frequency at every code, with the unit OTA read at the
corner's supply and temperature, is given below in MHz.

====  ======  =======  ======  =======  ======
Code  tt      ss_cold  ss_hot  ff_cold  ff_hot
====  ======  =======  ======  =======  ======
0000  0.7856  0.6583   0.6502  0.9672   0.9602
0001  0.8083  0.6776   0.6691  0.9945   0.9870
0010  0.8329  0.6982   0.6896  1.0244   1.0164
0011  0.8596  0.7203   0.7116  1.0570   1.0485
0100  0.8882  0.7438   0.7353  1.0925   1.0834
0101  0.9190  0.7687   0.7605  1.1309   1.1210
0110  0.9519  0.7950   0.7873  1.1723   1.1616
0111  0.9869  0.8226   0.8156  1.2167   1.2052
1000  1.0241  0.8517   0.8456  1.2642   1.2518
1001  1.0636  0.8820   0.8771  1.3149   1.3016
1010  1.1053  0.9137   0.9101  1.3689   1.3545
1011  1.1492  0.9467   0.9446  1.4260   1.4104
1100  1.1955  0.9810   0.9807  none     1.4695
1101  1.2439  1.0167   1.0184  none     none
1110  1.2945  1.0537   1.0576  none     none
1111  1.3471  1.0920   1.0983  none     none
====  ======  =======  ======  =======  ======

The ripple from 0.4 to 1.6 MHz and the image rejection at 1.0 MHz of every code
are given below in dB, as ripple / image rejection.

====  =============  =============  =============  ============  ============
Code  tt             ss_cold        ss_hot         ff_cold       ff_hot
====  =============  =============  =============  ============  ============
0000  16.32 / 37.88  25.67 / 41.19  26.23 / 41.27  2.42 / 35.57  2.83 / 35.61
0001  14.51 / 37.48  24.22 / 40.60  24.80 / 40.78  1.03 / 35.18  1.34 / 35.24
0010  12.50 / 37.11  22.66 / 39.89  23.26 / 40.11  1.23 / 34.75  1.15 / 34.81
0011  10.29 / 36.74  20.98 / 39.19  21.59 / 39.38  1.48 / 34.27  1.38 / 34.34
0100  7.90 / 36.36   19.19 / 38.54  19.78 / 38.70  1.62 / 33.74  1.58 / 33.82
0101  5.43 / 35.96   17.25 / 37.97  17.83 / 38.09  1.93 / 33.18  1.87 / 33.27
0110  3.09 / 35.52   15.19 / 37.46  15.73 / 37.55  2.33 / 32.59  2.26 / 32.69
0111  1.29 / 35.02   12.99 / 37.02  13.48 / 37.07  2.75 / 31.99  2.67 / 32.09
1000  0.96 / 34.48   10.63 / 36.60  11.06 / 36.63  3.19 / 31.40  3.10 / 31.50
1001  1.32 / 33.89   8.16 / 36.19   8.50 / 36.20   3.64 / 30.82  3.55 / 30.92
1010  1.71 / 33.26   5.69 / 35.77   5.92 / 35.75   4.09 / 30.27  3.99 / 30.36
1011  2.15 / 32.62   3.45 / 35.31   3.58 / 35.27   4.56 / 29.76  4.44 / 29.84
1100  2.60 / 31.98   1.83 / 34.82   1.87 / 34.75   5.02 / 29.28  4.89 / 29.35
1101  3.07 / 31.35   1.02 / 34.28   1.05 / 34.18   5.47 / 28.83  5.33 / 28.89
1110  3.54 / 30.75   1.32 / 33.71   1.38 / 33.57   5.90 / 28.42  5.76 / 28.46
1111  4.01 / 30.19   1.70 / 33.13   1.78 / 32.94   6.32 / 28.03  6.17 / 28.06
====  =============  =============  =============  ============  ============

At tt the largest step between adjacent codes is 4.07 % of fc, and fc rises
with every code. At ss_cold the largest step between adjacent codes is 3.64 %
of fc, and fc rises with every code. At ss_hot the largest step between
adjacent codes is 3.85 % of fc, and fc rises with every code. At ff_cold the
largest step between adjacent codes is 4.17 % of fc, and fc rises with every
code. From code 1100 up the upper -3 dB edge lies beyond 2.5 MHz, the end of
the sweep, so fc has no value there. At ff_hot the largest step between
adjacent codes is 4.19 % of fc, and fc rises with every code. From code 1101 up
the upper -3 dB edge lies beyond 2.5 MHz, the end of the sweep, so fc has no
value there.

3 Trim from off-centre corners
------------------------------

Each process was run with C and rppd at each pair of their limits (cap_wcs is
10 % more capacitance, cap_bcs 10 % less, res_wcs 286 and res_bcs 234 ohm per
square of rppd), at the trim supply and temperature. The model searched from
code 1000 by the tester rule. The table gives the unit Gm at code 1000, the
trial codes with their ratios, the code found, the model's response there and
the transistors' image rejection at that code from the ac bench of the same
run.

============  ======  ==============================================  ====  ===========  =======  ==========  =======  ==========================
Corner        Gm, uS  Trials and ratios                               Code  Range error  fc, MHz  Ripple, dB  IRR, dB  IRR of the transistors, dB
============  ======  ==============================================  ====  ===========  =======  ==========  =======  ==========================
tt_cwcs_rbcs  3.035   1000 0.773, 0100 0.494, 0110 0.627, 0111 0.700  0111  0            1.0034   0.82        34.76    34.75
tt_cbcs_rwcs  2.475   1000 0.744, 1100 0.954, 1010 0.873, 1001 0.813  1000  0            1.0266   0.98        34.50    34.49
tt_cwcs_rwcs  2.475   1000 0.404, 1100 0.680, 1110 0.824, 1101 0.756  1101  0            1.0292   1.10        34.07    34.05
tt_cbcs_rbcs  3.034   1000 0.985, 0100 0.847, 0010 0.726, 0011 0.788  0010  0            1.0184   1.14        34.80    34.80
ss_cwcs_rbcs  3.031   1000 0.771, 0100 0.497, 0110 0.629, 0111 0.701  0111  0            1.0037   0.84        34.74    34.74
ss_cbcs_rwcs  2.470   1000 0.742, 1100 0.949, 1010 0.868, 1001 0.809  1000  0            1.0255   0.97        34.50    34.49
ss_cwcs_rwcs  2.470   1000 0.403, 1100 0.668, 1110 0.807, 1101 0.740  1101  0            1.0208   1.03        34.19    34.17
ss_cbcs_rbcs  3.030   1000 0.984, 0100 0.850, 0010 0.729, 0011 0.791  0010  0            1.0202   1.13        34.76    34.77
ff_cwcs_rbcs  3.041   1000 0.775, 0100 0.493, 0110 0.627, 0111 0.701  0111  0            1.0040   0.80        34.76    34.74
ff_cbcs_rwcs  2.483   1000 0.748, 1100 0.959, 1010 0.879, 1001 0.818  1000  0            1.0288   1.00        34.47    34.45
ff_cwcs_rwcs  2.483   1000 0.408, 1100 0.693, 1110 0.839, 1101 0.771  1100  0            0.9967   1.36        34.58    34.55
ff_cbcs_rbcs  3.041   1000 0.986, 0100 0.846, 0010 0.726, 0011 0.787  0010  0            1.0185   1.18        34.81    34.80
============  ======  ==============================================  ====  ===========  =======  ==========  =======  ==========================

Across the processes the search ends at 0111 with cap_wcs and res_bcs, 1000
with cap_bcs and res_wcs, 1100 or 1101 with cap_wcs and res_wcs, 0010 with
cap_bcs and res_bcs. No search ends with every flag alike.

4 Mismatch spreads
------------------

The spreads below come from the mismatch bench of tools/sweeps.py (two size-10
OTAs on one bias at code 1000 and two MIMs of each size of the filter), run as
`signoff sim build/sweeps/sweeps.toml spread --corner C --samples N`. Each
OTA's own sigma is that of the difference of the pair over the square root of
two, and scales with the inverse square root of the size. The common Gm error
is the pair's mean against the nominal unit Gm, given as mean and sigma, and
the drift is the sigma of its change from the trim to the corner conditions.

=======  =======  =====  =======  ==========  ===============  ===============  =================  ===================  ========
Corner   Samples  Gm, %  Gout, %  Phase, deg  MIM 27.93 um, %  MIM 60.80 um, %  Common at trim, %  Common at corner, %  Drift, %
=======  =======  =====  =======  ==========  ===============  ===============  =================  ===================  ========
ss_cold  30       0.264  1.05     0.0050      0.0319           0.0171           -0.53 / 2.82       -0.49 / 4.00         1.335
ss_hot   30       0.181  0.50     0.0044      0.0318           0.0171           -0.53 / 2.82       -0.50 / 2.30         0.535
=======  =======  =====  =======  ==========  ===============  ===============  =================  ===================  ========

5 Monte Carlo
-------------

Each sample takes the common Gm error at the trim and the corner conditions
from one of the mismatch samples, drawn at random, and draws an own Gm and
output conductance error for every OTA and an own error for every MIM instance,
an instance of m units having the sigma of one unit over the square root of m.
The model then trims at the trim conditions and reads the response at the
corner. The table gives mean, sigma, the lowest and highest value, and the
count outside the limits of the specification.

=======  =======  ============  ===============================  ===================  ===================================  ==========================
Corner   Samples  Codes         IRR mean / sigma / -3 sigma, dB  IRR range, under 30  fc range, MHz, outside 0.95 to 1.05  Ripple range, dB, over 1.5
=======  =======  ============  ===============================  ===================  ===================================  ==========================
ss_cold  10000    1011 to 1111  34.16 / 0.263 / 33.37            33.02 to 34.91, 0    0.9655 to 1.0640, 39                 0.92 to 2.58, 1574
ss_hot   10000    1011 to 1111  34.14 / 0.230 / 33.45            33.29 to 34.84, 0    0.9809 to 1.0416, 0                  0.99 to 1.83, 1002
=======  =======  ============  ===============================  ===================  ===================================  ==========================

Without mismatch at ss_cold the model trims to 1101 with 1.02 dB of ripple and
fc 1.0167 MHz, where the transistors at that code give 0.92 dB and 1.0163 MHz
(ac bench of the model run). Without mismatch at ss_hot the model trims to 1101
with 1.05 dB of ripple and fc 1.0184 MHz, where the transistors at that code
give 0.96 dB and 1.0181 MHz (ac bench of the model run). The counts over the
ripple limit lean on that difference, since the ripple rises steeply one code
below the nominal one (section 2).

6 Failures
----------

In the Monte Carlo at ss_cold, 1574 of 10000 samples (15.7 %) have more than
1.5 dB of ripple. In the Monte Carlo at ss_cold, 39 of 10000 samples (0.4 %)
have fc outside 0.95 to 1.05 MHz. In the Monte Carlo at ss_hot, 1002 of 10000
samples (10.0 %) have more than 1.5 dB of ripple.

7 Data files
------------

The script writes these plain-text files for plots, one sample or code a line
with the column names on the second comment line.

===============================  ======================================================================================================================================
File                             Columns
===============================  ======================================================================================================================================
build/sweeps/codes_tt.txt        code gm_us ratio irr_db fc_mhz ripple_db
build/sweeps/codes_ss_cold.txt   code gm_us ratio irr_db fc_mhz ripple_db
build/sweeps/codes_ss_hot.txt    code gm_us ratio irr_db fc_mhz ripple_db
build/sweeps/codes_ff_cold.txt   code gm_us ratio irr_db fc_mhz ripple_db
build/sweeps/codes_ff_hot.txt    code gm_us ratio irr_db fc_mhz ripple_db
build/sweeps/offcentre.txt       corner gm_us code range_error irr_db fc_mhz ripple_db ac_irr_db
build/sweeps/spread_ss_cold.txt  sample trim_gm_a_us trim_gm_b_us corner_gm_a_us corner_gm_b_us corner_gout_a_ns corner_gout_b_ns corner_phase_a_deg corner_phase_b_deg
build/sweeps/spread_ss_hot.txt   sample trim_gm_a_us trim_gm_b_us corner_gm_a_us corner_gm_b_us corner_gout_a_ns corner_gout_b_ns corner_phase_a_deg corner_phase_b_deg
build/sweeps/mc_ss_cold.txt      sample code common_trim common_corner irr_db fc_mhz ripple_db
build/sweeps/mc_ss_hot.txt       sample code common_trim common_corner irr_db fc_mhz ripple_db
===============================  ======================================================================================================================================
