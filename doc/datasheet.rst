cbpf complex channel filter
===========================

1 Description
-------------

cbpf is the channel filter of a Bluetooth low-IF receiver on IHP SG13G2. It
is a third-order OTA-C complex bandpass filter centred at +1.0 MHz with a
1.2 MHz passband, built from one complex biquad and one complex real pole. A
0.6 MHz Chebyshev lowpass prototype (ripple factor 0.4) is moved to the IF by
cross-coupled transconductors Gf = omega_IF C between the I and Q
integrators. Every transconductor is a unit OTA of size n, a
source-degenerated PMOS pair with continuous-time common-mode feedback. A Gm
servo sets every OTA's bias current so that the unit Gm equals a fixed
fraction of the conductance of a tapped rppd string, and the 4-bit trim code
picks the tap, about 4.5 % of Gm a code. The filter runs from 1.08 to 1.32 V
over -40 to 85 C.

In test mode the cross-coupling opens and the real lowpass prototype of the I
path reaches the atest pad through an analog mux and a test buffer. The
tester applies a single-ended 0.684 MHz tone and returns a one-bit flag, and
the state machine trim_fsm binary-searches the trim code with it. Trim is
done once at 27 C and 1.2 V, and the code is held over supply and
temperature.

The block diagram below shows the signal path, the bias and the test path.

::

   inip/inin --+--> [cbiquad I: Gm1..Gm4, C1, C2] --> [cpole I: Gm5, Gm6, C3] --> outip/outin
               |          ^  Gf1, Gf2 (gfsw)  |              ^  Gf3 (gfsw)  |
   inqp/inqn --+--> [cbiquad Q path] -------------> [cpole Q path] ----------> outqp/outqn

   [bias: constant-gm core, start-up, Gm servo on a tapped rppd string, vcm] --> pb nb vcn vcm
   [trim_fsm] --> test, trim[3:0] --> bias, gfsw, amux, tbuf
   [amux] --> [tbuf] --> atest (test mode only)

2 Pins
------

The analog top cbpf has the pins below.

=======================  =========  ==============  ==========================================
Pin                      Direction  Range           Note
=======================  =========  ==============  ==========================================
vdd, vss                 supply     1.08 to 1.32 V
en                       in         CMOS            every bias off when low
inip inin inqp inqn      in         vcm +- 0.05 V   200 mVppd differential, 1 kOhm source
outip outin outqp outqn  out        vcm +- 0.05 V   0.5 pF per pin, part of C3, no DC load
vcm                      out        0.42 to 0.77 V  reference for the mixer, no load
test, t3..t0             in         CMOS            from trim_fsm
sel1, sel0               in         CMOS            amux select, 00 is outip
atest                    out                        pad, 20 pF and 1 MOhm, Hi-Z in normal mode
=======================  =========  ==============  ==========================================

The output load is part of C3. The figures of section 4 hold with 0.5 pF on
each output, and a lighter load raises fc and the ripple, so that with the
outputs unloaded the ripple row fails at ff_cold.

trim_fsm (rtl/trim_fsm.sv) has the ports below. It is clocked at 40 MHz.

=========== =========  ==========================================================
Port        Direction  Function
=========== =========  ==========================================================
clk         in         40 MHz clock
rst_n       in         asynchronous reset, into normal mode at code 1000
cal_start   in         rising edge starts a calibration
flag        in         tester flag, 1 when the filter is too fast
strobe      in         tester strobe, one per decision
load        in         rising edge writes code_in in normal mode
code_in     in [3:0]   code from the SoC's non-volatile memory
test        out        calibration mode, cross-coupling open, tbuf on
trim        out [3:0]  trim code to the bias
busy        out        a search is running
done        out        set after the fourth decision
range_error out        every flag was 1 or every flag was 0
=========== =========  ==========================================================

3 Modes and trim procedure
--------------------------

The modes are listed below.

================  ==  ====  ==============  ====  =====
Mode              en  test  Cross-coupling  tbuf  amux
================  ==  ====  ==============  ====  =====
Off               0   x     idle            off   open
Normal            1   0     closed          off   open
Calibration       1   1     open            on    outip
================  ==  ====  ==============  ====  =====

On cal_start, trim_fsm enters calibration and sets code 1000. The tester
first reads the passband gain at atest with a differential step of 12.5 mV a
side, chopped +, -, + over 4 us each, as half the middle level against the
mean of the outer two, so that the output common mode does not read as gain.
Each level is the mean over the last 1 us of its 4 us chop, after the filter
has settled. A mean over the whole chop includes the settling, reads the
gain low and ends the search on too low a code. The tester then drives a 10
mV peak tone at 0.684 MHz into inip with inin held at vcm. For bits 3 down
to 0, trim_fsm sets the trial bit, and the tester reads the tone's amplitude
over four periods 13 us after the code step and sets flag when it is above
0.757 times the passband gain. flag must be stable from 3 clocks before
strobe rises until strobe falls, and strobe must stay high for at least 3
clocks. trim_fsm clears the trial bit on a flag of 1, sets done after the
fourth decision and returns to normal mode. The decisions of the top bench
are 22 us apart. The search keeps the largest code that is not faster than a
prototype 2.57 % fast, so the trimmed filter lies from about -2 % to +2.6 %
of nominal at 27 C and 1.2 V.

4 Electrical characteristics
----------------------------

The table below gives every row of the specification at the five corners
(tt 1.2 V 27 C, ss and ff at 1.08 V and 1.32 V at -40 C and 85 C, with the
passive corners of the same side). The trim runs at 27 C and 1.2 V on the
corner's own process, and the code is then held at the corner. The
schematic carries the drawn wiring of the pole section
(cells/cpole_wires.sp), and the extracted lines simulate the pole section
from its layout. Every figure comes from the clean CI run of commit d6af4a0
on 24 December 2026 (``signoff run`` of signoff/cbpf.toml and
signoff/cpole.toml), and the table was written by tools/datasheet_table.py
from that run's values.csv files. The rows after trim_fsm come from the top
bench, where trim_fsm in Icarus calibrates the filter through the tester
model.

=====================================  =====  ============  =========  ======  =======  ======  =======  ======
Characteristic                         Unit   Limit         View       tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  =====  ============  =========  ======  =======  ======  =======  ======
Image rejection at 1 MHz               dB     min 30        schematic  34.47   34.28    34.16   34.73    34.78
Image rejection at 1 MHz               dB     min 30        extracted  34.41   34.21    34.09   34.66    34.73
Centre frequency                       MHz    0.95 to 1.05  schematic  1.0232  1.0163   1.0181  1.0227   1.0156
Centre frequency                       MHz    0.95 to 1.05  extracted  1.0249  1.0189   1.0204  1.0240   1.0165
Passband ripple, 0.4 to 1.6 MHz        dB     max 1.5       schematic  0.92    0.92     0.96    1.26     1.19
Passband ripple, 0.4 to 1.6 MHz        dB     max 1.5       extracted  0.91    0.92     0.96    1.34     1.24
Image rejection after trim_fsm         dB     min 30        schematic  34.90   34.72    34.37   35.32    35.19
Centre frequency after trim_fsm        MHz    0.95 to 1.05  schematic  1.0232  1.0163   1.0181  1.0227   1.0156
Passband ripple after trim_fsm         dB     max 1.5       schematic  0.92    0.92     0.96    1.26     1.19
HD3, 200 mVppd at 1 MHz                dBc    max -40       schematic  -48.3   -47.8    -55.5   -42.9    -48.3
Input noise, 0.4 to 1.6 MHz            uVrms  max 150       schematic  68.4    60.2     74.5    61.1     75.9
Supply current, normal mode            uA     max 900       schematic  459.4
CMFB phase margin                      deg    min 45        schematic  60.4    62.2     60.0    61.9     58.0
Test buffer phase margin               deg    min 45        schematic  65.2    67.3     66.9    63.4     62.6
Gm servo phase margin                  deg    min 45        schematic  62.4    67.3     68.5    57.3     56.0
Bias start-up                          us     max 20        schematic  12.1    17.9     14.2    10.7     9.4
Unit OTA Gm*Rout                       dB     min 46        schematic  55.04   56.08    52.92   56.54    53.24
Node capacitance, test against normal  %      max 0.25      schematic  0.065   0.130    0.096   0.149    0.184
=====================================  =====  ============  =========  ======  =======  ======  =======  ======

The trimmed codes are 1000 at tt, 1101 at ss and 0010 at ff, the same for
the ac bench's trim routine and for trim_fsm. The stretch row on image
rejection (33 dB) is met at every corner. The stretch row on HD3 (-50 dBc)
is missed at four corners, worst -42.9 dBc at ff_cold, and the stretch row
on the extracted ripple (1.2 dB) is missed at ff_cold (1.34 dB) and ff_hot
(1.24 dB). Supply current is specified at tt only. With en low the supply
current is under 1.4 uA at every corner and crossing.

The wanted and image responses at tt are shown below (``make plots``,
tools/plots.py, schematic).

.. image:: response_tt.png

The wanted sideband at the five corners, each at its trimmed code, is shown
below.

.. image:: response_corners.png

Image rejection at 1 MHz against corner is shown below.

.. image:: rejection_corners.png

5 Drift after trim
------------------

The unit OTA's Gm on the real bias, relative to its value at 27 C and
1.2 V, is given below in percent (tools/gm_drift.py, size-10 OTA at 1 MHz,
schematic, run of 24 December 2026). A gap is a point that Newton does not
reach from the 27 C state, which the tool prints instead of a figure.

=======  ====  =======  =========  =========  =========  =========  =========  =========
Process  Code  Gm (uS)  -40 C      -40 C      -40 C      85 C       85 C       85 C
                        1.08 V     1.2 V      1.32 V     1.08 V     1.2 V      1.32 V
=======  ====  =======  =========  =========  =========  =========  =========  =========
tt       0000  2.079    +0.31      +0.51      +0.67      -0.65      -0.58      -0.50
tt       1000  2.726    +0.30      +0.27      +0.26      -0.45      -0.52      -0.57
tt       1111  3.629    -0.32      -0.24      -0.19      -0.29      -0.31      -0.33
ss       0000  1.894    gap        +0.59      +0.76      -0.74      -0.70      -0.67
ss       1000  2.470    gap        +0.16      +0.13      -0.39      -0.47      -0.54
ss       1111  3.240    gap        gap        -0.69      +0.06      +0.07      +0.06
ff       0000  2.308    +0.24      +0.42      +0.62      -0.41      -0.25      -0.04
ff       1000  3.041    +0.40      +0.38      +0.37      -0.46      -0.51      -0.52
ff       1111  4.106    +0.24      +0.30      +0.32      -0.66      -0.73      -0.82
=======  ====  =======  =========  =========  =========  =========  =========  =========

At 27 C the supply moves Gm by 0.13 % or less between 1.08 and 1.32 V.

6 Monte Carlo
-------------

The ac bench runs 30 samples of the kit's mismatch models at ss_cold and at
ss_hot (1.08 V), each trimmed at 27 C and 1.2 V on its own mismatch, in the
same CI run. The figures are given below (schematic).

==========  ===========================  ==========================  ==========================
Corner      Image rejection (dB)         fc (MHz)                    Ripple (dB)
==========  ===========================  ==========================  ==========================
ss_cold     33.50 to 34.71, mean 34.07   0.982 to 1.061, mean 1.016  0.91 to 1.75, mean 1.14
ss_hot      33.63 to 34.60, mean 33.97   0.985 to 1.042, mean 1.019  0.98 to 1.66, mean 1.10
==========  ===========================  ==========================  ==========================

The specification's statistic, mean minus three sigma of image rejection, is
33.10 dB at ss_cold and 33.29 dB at ss_hot against at least 24 dB. The
samples trim to codes 1011 (2), 1100 (2), 1101 (15) and 1110 (11). The
project's own rows on fc and ripple in every sample are missed by 1 sample
on fc and 4 on ripple, all at ss_cold (section 12).

The linear model ran 10,000 samples at each of the two corners, with the
spreads of each OTA and MIM taken from runs of the kit's mismatch models
(doc/sweeps.rst, ``make sweeps``, 24 December 2026). Its image rejection
has a mean minus three sigma of 33.37 dB at ss_cold and 33.45 dB at ss_hot,
with no sample under 30 dB. Its fc leaves 0.95 to 1.05 MHz in 39 samples at
ss_cold (0.4 %) and none at ss_hot, and its ripple exceeds 1.5 dB in 15.7 %
of the samples at ss_cold and 10.0 % at ss_hot. The model's ripple at the
nominal ss code is about 0.1 dB above the transistors', so these shares are
high by an amount that the sweep does not resolve. The histogram of the
model's image rejection is shown below.

.. image:: monte_carlo.png

7 Crossings
-----------

Each block's shortest bench was also run at conditions that the locked
corners do not combine: slow and cold at code 1111, fast and hot at 1.08 V
and fast and cold at 1.32 V at code 0000, and slow devices with fast
passives and the reverse. doc/crossings.rst holds every figure. Image
rejection stays at 33.1 dB or more, every loop keeps 54.9 deg or more and
the unit OTA 52.4 dB of Gm*Rout or more. At ff, 85 C, 1.08 V and code 0000
the bias settles in 21.6 us and the mode capacitance differs by 0.29 %,
which miss the start-up and mode capacitance rows at a code where no
corner lands.

8 Trim range
------------

The model's centre frequency at every code and locked corner is shown below
(doc/sweeps.rst). fc rises with every code at every corner. The largest
step between adjacent codes is 3.6 % to 4.2 % of fc, above the 3.1 % that
the frequency budget of the design plan allows for the search residue, so
the trimmed fc spreads over one step of about 4 % instead of 3.1 %. The
trim from passive corners at the opposite ends of their range (C and rppd
each at wcs or bcs) ends at codes 0010 to 1101 with no range error, and the
model's fc there lies from 0.997 to 1.029 MHz. The code sweep covers the
five locked corners only; the crossings were run at one code each
(section 7).

.. image:: trim_codes.png

9 Drawn pole section
--------------------

The complex real pole (cpole) is drawn by layout/cpole.py: the I and Q Gm5
and Gm6 OTAs in ABBA order, the Gf3 pair with its switches at matching ends,
and the two C3 arrays with I and Q units interleaved and dummies at the row
ends, every cell in its own guard ring. It covers 0.260 mm2 and is clean in
KLayout DRC and matched by netgen LVS in signoff/cpole.toml, which
simulates it from its Magic extraction inside the whole filter (the
extracted lines of section 4).

.. image:: cpole_layout.png

10 Linear model
---------------

model/cbpf_model.py is a small-signal model of the three I/Q integrator
pairs, with each OTA's Gm, excess phase, output conductance and
capacitances, each node's MIM, wiring and switch load, and the Gf
cross-coupling, which test mode opens at the Gf inputs. It reads every size
and capacitor from the netlists that the benches simulate, and the unit
OTA's figures at all 16 codes from a run of the unit OTA on the real bias at
the corner. The model bench searches the trim code in the model with the
tester's rule and runs the transistor ac bench at that code. Its figures at
the five corners are given below (``signoff sim signoff/cbpf.toml model``,
24 December 2026, schematic with the drawn wiring).

=======  ====  =====================  ===========  ====================  ====================
Corner   Code  Image rejection (dB)   Difference   fc (MHz)              Ripple (dB)
               model / transistors    (dB)         model / transistors   model / transistors
=======  ====  =====================  ===========  ====================  ====================
tt       1000  34.480 / 34.471        0.009        1.0241 / 1.0232       0.963 / 0.916
ss_cold  1101  34.280 / 34.282        0.002        1.0167 / 1.0163       1.021 / 0.922
ss_hot   1101  34.177 / 34.157        0.020        1.0184 / 1.0181       1.050 / 0.963
ff_cold  0010  34.753 / 34.729        0.024        1.0244 / 1.0227       1.232 / 1.259
ff_hot   0010  34.814 / 34.782        0.033        1.0164 / 1.0156       1.148 / 1.186
=======  ====  =====================  ===========  ====================  ====================

The model lands on the same code as the transistors' own trim at every
corner and agrees on image rejection within 0.04 dB, against 2 dB for
model_agreement.

11 Trim logic
-------------

trim_fsm is checked by a self-checking Icarus testbench against the ideal
test-mode prototype (benches/logic.py). The flag of each code comes from the
prototype's gain at 0.684 MHz over 64 process scales that cover the whole
trim range and beyond it, and every search must end on the best code, with
range_error at both ends. The bench adds a flag that changes at the strobe
edge, a late flag, 10 ns strobe glitches, a reset and a load during a
search. It gave 0 failures in 1551 checks, and the reset test found no X or
Z output in 194 samples (``signoff sim signoff/cbpf.toml logic``, 24
December 2026). The bench does not simulate metastability of the
synchronisers.

trim_fsm goes through the stock OpenROAD flow of the PDK at 40 MHz with
5 % derates (flow/flow.py). The figures of the routed block are given
below (``signoff sim signoff/cbpf.toml flow``, 24 December 2026).

====================  ========  ======
Figure                Corner    Value
====================  ========  ======
Router DRC markers              0
Setup slack           slow      18.03 ns
Hold slack            slow      0.31 ns
Setup slack           fast      19.09 ns
Hold slack            fast      0.10 ns
====================  ========  ======

12 Unmet and open items
-----------------------

The items below stand in signoff/pending.

- Monte Carlo rows of the project on fc and ripple: worst 1.061 MHz and
  1.75 dB at ss_cold. The tap voltage of the Gm servo is PTAT, so the
  replica's offset and the mismatch of its current mirrors, trimmed out at
  27 C, return at -40 C. Three attempts are recorded in doc/failures.rst.
- Start-up (21.6 us) and mode capacitance (0.29 %) at ff, 85 C, 1.08 V and
  code 0000, from the crossings.

The trim step of about 4 % (section 8) and the HD3 stretch row are not rows
of the specification and are not listed there.
