Design review table
===================

The table below holds one line for each finding of the plan's review (R1 to
R9), the case found later for the mode capacitance (M1), the first
circuit's own finding (A1) and the findings on the landed circuit (F1 to
F8). "Covered by" names the bench or run that holds the case today, with
figures from the schematic runs of 23 December on the servo bias. Where a
part is not built yet, that is said, and only what was run is called
covered.

======  ==========================================  ========  ============================================  ==========================================
Case    Failing case                                Severity  Fix                                           Covered by
======  ==========================================  ========  ============================================  ==========================================
R1      A common scale error keeps the ripple over  major     Trim aims wide (threshold 0.757), no Gf/Gm    ac bench at the five corners: fc 0.999 to
        0.4 to 1.6 MHz under 1.5 dB only from -2.3            skew, window budget in the plan               1.023 MHz, ripple 0.88 to 1.32 dB
        % to about +5 %                                                                                     (schematic)
R2      The DAC range holds only if gm follows I;   major     Gm set by a servo against a tapped rppd       ac bench prints the code: ss trims to
        slow parts end at code 1111                           string, 4.5 % a code                          1101, tt to 1000, ff to 0010 (schematic).
                                                                                                            The crossings at the final sizes are in
                                                                                                            doc/crossings.rst
R3      No vcm window at ss_cold, 1.08 V, top code  major     PMOS input pair, vcm from a replica           All rows at ss_cold, met. vcm 0.43 V at
                                                                                                            ss_cold and code 1000 (ota bench). The
                                                                                                            stability bench's 0.35 V state was its own
                                                                                                            supply error (G2). The slow and cold
                                                                                                            crossing at 1111 is in doc/crossings.rst
R4      The trim reads the -3 dB point, which       major     Stacked input device, 2 um sink cascodes,     ota bench, own row ota_gain: 49.4 to 53.0
        moves with damping and excess phase                   lead zero of 20 fF per unit                   dB at code 1000, phase -0.24 to -0.06 deg
                                                                                                            at the five corners (schematic)
R5      Parallel CMFB loops on one node lose        major     Judge each node with all its OTAs attached    stability bench with loop breaks at the
        margin, and offsets shift load currents                                                             OTAs' cm nets, codes 0000, 1000, 1111.
                                                                                                            cmfb_stability 58 to 62 deg at the five
                                                                                                            corners and three codes since G1
R6      Mean minus 3 sigma of 30 samples falls to   major     Random image under 0.5 % per axis             image_rejection_mc, 30 samples at ss_cold
        20.5 dB with the first budget                                                                       and ss_hot. The model's long Monte Carlo
                                                                                                            is in doc/sweeps.rst: 10,000 samples, mean
                                                                                                            minus 3 sigma 33.37 dB at ss_cold and
                                                                                                            33.45 dB at ss_hot
R7      Separate synchronisers of flag and strobe   major     Strobe edge seen twice after two flops, flag  logic bench: flag at the strobe edge, late
        let a decision use a stale flag                       sampled one clock later                       flag, 10 ns glitches at every phase and
                                                                                                            reset in a search, 0 failures. The planted
                                                                                                            fault trim_fsm_early_strobe fails 194
                                                                                                            checks. tests/test_trim_fsm_cosim.py runs
                                                                                                            the search in d_cosim
R8      One transient holds one temperature, so a   minor     Calibration transient at vtrim and ttrim,     top bench, function_typical and function
        single top run hides the drift after trim             then normal mode with the code through load   rows at the five corners
R9      cpole has no locked configuration of its    minor     cpole.limits.toml locked before drawing       signoff/cpole.toml: drc, lvs, pex and
        own, so it cannot be drawn and signed off                                                           image_rejection_extracted at the five
                                                                                                            corners on the drawn section
M1      Opening the cross-coupling removes the Gf   major     gfsw puts a dummy PMOS gate and MIM on the    modecap bench, own row mode_capacitance:
        input load, so trim and normal mode see               node through equal switches in test mode      0.007 to 0.018 % at the five corners
        different node capacitance                                                                          (schematic). On the whole section with its
                                                                                                            wiring, see G4a
A1      NMOS input pair: intrinsic gain about 30    major     PMOS input pair, stacked, with cascoded NMOS  ota bench (see R4)
        at L = 2 um, too low for Gm*Rout                      sinks
F1      Ripple 1.29 dB at tt against 0.81 dB of     major     Stacked input, 2 um cascodes, lead zero       ac bench: ripple 0.98 dB at tt, 0.88 to
        the ideal prototype; Gm*Rout 38.5 to 43.3             retuned; netting Gm2 and Gm6 was tried and    1.32 dB at the corners; ota bench 49.4 dB
        dB                                                    taken back                                    and more (schematic)
F2      Trimmed fc drifted up to +9 % on the fast   major     Gm servo: replica held at Gm = 1/(2 R)        tools/gm_drift.py: unit Gm within +0.75 %
        corner; Gm moved 4 to 7 % over temperature            against a tapped rppd string with an rhigh    and -0.80 % at codes 0000 and 1000, -1.23
        and 12 %/V                                            piece                                         % at ff, 85 C, 1111; ac bench fc 0.999 to
                                                                                                            1.023 MHz
F3      Operating points fell through to ngspice's  major     Seed state from a supply ramp, settle         ac, hd3, noise and idd at the five corners
        transient fallback, and a Monte Carlo                 transients from solved states (no uic),       without the fallback; 4 of 4 trial samples
        sample decided on one                                 reload with nodesets, stop on a dead or       at ss_cold converged; CI: 59 of 60. The
                                                              unsettled state                               ota bench reaches its state by a supply
                                                                                                            ramp and checks it too
F4      The stability bench read H/(1-H), which is  major     Blackman loop breaks at the OTAs' cm nets,    stability bench at five corners. Met at
        no loop break, and found no crossing at               checked against Tian; buffer read the same    every corner and code since G1 and G2
        three corners                                         way
F5      The ota and modecap benches fed no row, so  minor     Own rows ota_gain (min 46 dB) and             ota and modecap at the five corners in
        CI never ran them                                     mode_capacitance (max 0.25 %)                 every CI run, both met
F6      CI over 30 minutes, Monte Carlo several     major     Budget per bench and configuration in the     README, Simulation time. The CPU of a
        times a nominal run                                   README                                        whole run is held by G6
F7      The review table held R1 to R9 as one       minor     One line per finding                          This table
        placeholder line
F8      ss ended the search at 1111 and ff at       major     4.5 % steps centred on tt, trim by the tap    ac bench: ss at 1101, ff at 0010, tt at
        0001, no code left for mismatch                       string; top bench prints range_error, own     1000. top bench lands on the same codes
                                                              row trim_range                                since G7, two codes or more from each end
======  ==========================================  ========  ============================================  ==========================================

Gm servo bias and composite OTA
===============================

The bias sets pb with a Gm servo. A size-4 replica OTA sees Iv times the
tapped rppd string, its output current is held against Is on a 3 pF hold
capacitor, and a PMOS steering pair drives the pb replica. The unit OTA
uses a stacked input device, 6u/2u NMOS output cascodes and a 20 fF lead
capacitor per unit. The cases S1 to S8 below were found in this change.

Every figure is from the schematic in ngspice. Headroom is given as Vsd (or
Vds) minus Vdsat. The runs are listed in the second table, and "Covered by"
names them where no bench holds the case.

======  ==========================================  ========  ============================================  ==========================================
Case    Failing case                                Severity  Fix                                           Covered by
======  ==========================================  ========  ============================================  ==========================================
S1      Replica offset turns into drift after       major     Feed the string from a current whose Iv*R is  No bench holds drift under mismatch. Runs
        trim. The tap voltage is PTAT (35.0, 44.8             flat over temperature, so that a fixed        H, I, M and N. The Monte Carlo row of the
        and 53.7 mV at -40, 27 and 85 C, tt, code             offset is trimmed out at 27 C. Enlarge the    ac bench trims each sample at 27 C but
        1000), so a fixed offset gives a Gm error             replica (size 16 or more, in common centroid  judges image rejection only, which all
        that scales as 1/Vtap. A 2 mV source at               with its sinks) to cut the offset, which      four samples pass (34.1 to 35.0 dB).
        the replica input moves Gm by +4.49 % at              also eats trim range. Add own Monte Carlo
        27 C, +5.82 % at -40 C and +3.72 % at 85              rows for fc and ripple after trim.
        C, which is +1.27 % and -0.74 % after
        trim. Monte Carlo at tt, 20 samples: Gm
        sigma 8.4 % at 27 C, drift to -40 C from
        -3.0 to +7.5 % (sigma 2.5 %) and to 85 C
        from -4.9 to +1.5 % (sigma 1.5 %), 13
        samples outside +-1 %. At ss, code 1101,
        12 samples: sigma 12.5 %, drift from -5.4
        to +4.6 % at -40 C and from -9.9 to +2.3 %
        at 85 C, both at 1.08 V. In the whole
        filter after trim, four ss samples move in
        fc by -2.29, -0.98, -0.49 and -2.65 % from
        27 C, 1.2 V to ss_cold (nominal -0.71 %),
        and all four miss the ripple row at
        ss_cold (1.81 to 2.85 dB, fc 0.955 to
        0.976 MHz). Sample 4 trims to 1111, the
        end of the range.
S2      Servo loop phase margin below 45 deg at     major     Move the crossing down by a factor of about   No bench. Runs C and D. The stability
        the fast corners and at code 0000: 38.7               2 (a 6 pF hold capacitor or a degenerated     bench breaks only the CMFB loops and the
        deg at ff 85 C 1.32 V, 0000, and 43.9 deg             steering pair), or add a zero with an rppd    test buffer.
        there at the landing code 0011, 37.4 and              in series with the hold capacitor. Add the
        42.1 deg at ff -40 C 1.32 V, 41.9 deg at              servo loop to the stability bench by a break
        tt 0000 and 44.0 deg at ss -40 C 1.08 V,              at the steering gates, at codes 0000, 1000
        0000. The crossing lies at 94 to 132 kHz.             and 1111. Start-up must then be checked
        By estimate the pole of pb (the XPT diode             again (S7).
        into the tail gates of 410 units) sits
        next to it. A one-code step at ff 85 C
        1.32 V overshoots by 25 % (0011 to 0010)
        and 31 % (0000 to 0001) and settles to 1 %
        of the step in 12.2 and 14.7 us.
S3      CMFB at the top code. At 1111 the tails of  major     Give the tails saturation margin at the top-  Runs B, K and O. Open row cmfb_stability
        every filter OTA are in triode at 27 C and            code current (lower Vdsat by width at gm/ID   in signoff/pending.
        1.2 V: -32 mV at tt, -27 mV at ss and -37             15 or more, or a shorter stack), then run
        mV at ff, against +18 mV at tt, 1000. At              the stability bench at the five corners
        tt, 1111, the common-mode loops of i1/q1              again.
        and bi/bq read -0.16 and -0.05 dB at -180
        deg at 100 Hz, so these nodes hold their
        common mode with 0.16 and 0.05 dB to spare
        (oi/oq 56.3 deg, codes 0000 and 1000 64.3
        to 73.2 deg). At ss_cold the bi/bq loops
        at 1111 have 37.0 deg with 2.8 dB at 100
        Hz. At ff -40 C 1.32 V a step from 1000 to
        1111 throws the i1 common mode 0.69 V
        below vcm and bi 0.44 V above it for about
        2 us. The state left at 1111 depends on
        the way in: i1 and bi settle 17 mV above
        and 77 mV below vcm after that step, but
        35 mV below and 44 mV above when 1111 is
        set at 27 C and cooled, with q1 then 17 mV
        above, so the I and Q halves hold
        different common modes.
S4      Trim step of 4.03 to 4.37 % in Gm at tt,    major     The range cannot shrink, since the corners    No bench. Runs B and N. The model's code
        3.85 to 4.18 % at ss and 4.11 to 4.56 % at            land at 0011 and 1101, S1 spreads the         sweep in doc/sweeps.rst steps fc by 3.6 to
        ff (27 C, 1.2 V), against the 3.1 % of the            samples further and the trim has four bits.   4.2 % a code, rising at the five corners.
        window budget. The code is monotonic at               Show with the model's code sweep that the
        all three, with a range of 0.71 to 1.36 of            worst residue plus the measured drift stays
        code 1000. The budget then sums to 7.8 %,             within the window, and move the tester
        against the 6.8 % window from -2.3 to +4.5            threshold so that the residue is centred in
        %. In the whole filter at ss, 27 C, 1.2 V             it.
        the trim leaves fc at 0.981 to 0.992 MHz
        in four Monte Carlo samples (nominal 1.012
        MHz), and two of them already miss the
        ripple row there (1.68 and 1.67 dB). Read
        through the tester's ratio, fc sits 1.0 to
        1.4 % below the prototype's scale (nominal
        and sample 1), which lowers the window
        further.
S5      Headroom at ss. At the landing code 1101    major     The tail change of S3, and NMOS sinks and     No bench. Runs A and L. The ota bench
        the tails are in triode at DC at the trim             cascodes at a lower Vdsat. Run the ota bench  reads code 1000 only.
        condition (-14 mV at 27 C, 1.2 V), at -40             at 1111 and at the slow landing code as well
        C, 1.08 V (-15 mV) and at 85 C, 1.08 V                as at 1000.
        (-19 mV). At 85 C, 1.08 V the NMOS output
        cascode has 23 mV (1101) and 8 mV (1111)
        with the outputs at vcm, against the 0.095
        V swing budget. vcm is 0.378 to 0.444 V at
        1.08 V and codes 1101 and 1111. Gm*Rout of
        the size-10 OTA at 85 C, 1.08 V is 46.8 dB
        at 1101 and 45.1 dB at 1111, under the 46
        dB that the damping budget needs. HD3 at
        ss_hot (code 13) is -72.4 dBc, so that row
        still holds.
S6      The stability bench gives no figures at     minor     Fix S3 first. The bench may also reach 1111   Run K at ff_cold and ff_hot.
        ff_cold and ff_hot. Its step from 1000 to             in two code steps, so that the row is judged
        1111 at the corner stops on the time step             at the fast corners.
        at 1.23 and 1.43 us (node r_ip), during
        the common-mode excursion of S3. The same
        step with a 20 ns maximum step runs
        through (run O).
S7      Start-up margin. The worst settling is      minor     Keep any slowing of the servo (S2) within     startup bench at ss_cold, ss_hot, ff_cold
        17.2 us at ss_cold (fast ramp), against               the margin left at ss_cold, or speed up the   and ff_hot (runs J).
        the 20 us row, so 2.8 us is left for the              start of pb.
        fix of S2.
S8      Iv halves differ. The NMOS legs of Iv and   minor     Give the NMOS legs of Iv and Is the same      No bench. Run A.
        Is (XIVN, XISN) run at a Vds of 0.065 V               cascoded Vds as the core, or return the
        against a Vdsat of 0.134 V at ss_cold, so             string current through one mirror only.
        the sourced and sunk halves differ by 14 %
        there (0.318 and 0.278 uA), by 8.5 % at ss
        27 C and by -4.5 % at ff 85 C. By the
        string's geometry the tie to vcm cancels
        this only near code 1000. By estimate it
        gives most of the nominal drift after trim
        at ss, -0.91 % at 1111 and -0.61 % at 1101
        (-40 C, 1.08 V).
======  ==========================================  ========  ============================================  ==========================================

The runs behind the table are given below. Each state was reached by a
transient from the state before it, starting at 27 C and 1.2 V, with a
nodeset reload (a temperature step of at most 58 K), then checked (no nan,
supply current drift under 1e-3 over the last 20 time points) and solved by
Newton from the reloaded state. Only the seed operating points of the
whole-filter runs at ss and ff needed ngspice's transient fallback, and no
figure is read from them.

======  ==========================================================================  ==============================================
Run     Deck                                                                        Corners and codes
======  ==========================================================================  ==============================================
A       Bias with a size-10 OTA loaded as in the ota bench, operating point,        tt 27, -40, 85 C at 1.2 V, 1000. ss 27, -40,
        device table (Vds against Vdsat) and Gm, Gm*Rout at 1 MHz.                  85 C at 1.08, 1.2, 1.32 V, 1101, 1111 from 27
                                                                                    to -40 C at 1.2 V and at 1.08 V (-40 C, 85 C),
                                                                                    1110 and 0000 at -40 C, 1.08 V. ff 27, -40, 85
                                                                                    C at 1.08, 1.2, 1.32 V, 0011, and 0000 at 27
                                                                                    C, 1.2 V and at -40 C and 85 C (1.08, 1.32 V).
B       As A, all 16 codes.                                                         tt, ss, ff at 27 C, 1.2 V.
C       Whole filter in normal mode, bias copied with a 0 V source in series with   tt 27 C 1.2 V at 0000, 1000, 1111. ss -40 C
        each steering gate, differential injection, loop gain                       1.08 V at 0000, 1101, 1111. ss 85 C 1.08 V and
        -(v(sa)-v(sb))/(v(sag)-v(sbg)) from 100 Hz to 100 MHz.                      ff 85 C 1.32 V at 0000, the landing code and
                                                                                    1111. ff -40 C 1.32 V at 0000 and 0011. ff 27
                                                                                    C 1.2 V at 1000.
D       As C, code steps in a 40 us transient at a 20 ns maximum step, supply       ss -40 C 1.08 V (1101 to 1100, 1111 to 1110).
        current and sa, sb.                                                         ff 85 C 1.32 V (0011 to 0010, 0000 to 0001).
                                                                                    ff 27 C 1.2 V (1000 to 0100 and 1100, 0100 to
                                                                                    0110).
E       As A, 60 us transients with uic from the settled state with sa, sb, pb,     tt 27 C 1.2 V 1000. ss -40 C 1.08 V 1111.
        nb, vcn and vcm forced high or low (seven sets).
F       As A, with 0.1 to 0.6 uA drawn from sa and fed into sb.                     ss 85 C 1.08 V 1111.
G       As A, DC sweep of the OTA's differential input over +-100 mV.               tt 1000 at 27, 85, -40 C. ss 1101 and 1111
                                                                                    from 27 to -40 C. ff 0011 and 0000 at 27 and
                                                                                    85 C.
H       As A, 2 mV source in series with the replica's rb input.                    tt 27, 85, -40 C at 1.2 V, 1000.
I       As A, with the kit's mismatch libraries, one seed per sample.               tt 1000, seeds 1 to 20, at 27, 85, -40 C and
                                                                                    1.2 V. ss 1101, seeds 1 to 12, at 27 C 1.2 V
                                                                                    and at 85 C and -40 C, 1.08 V.
J       startup bench by signoff sim, and a copy of its deck at code 0000.          ss_cold, ss_hot, ff_cold, ff_hot. The copy at
                                                                                    ff -40 C 1.32 V, 0000.
K       stability bench by signoff sim.                                             tt, ss_cold, ff_cold, ff_hot.
L       hd3 bench by signoff sim.                                                   ss_hot.
M       ac bench by signoff sim with 4 Monte Carlo samples (seeds 1 to 4).          ss_cold.
N       As M with the corner held at the trim conditions (--at temp=27, vdd=1.2).   ss, 27 C, 1.2 V.
O       As C, the step from 1000 to 1111, and 1111 set at 27 C and cooled, with     ff -40 C 1.32 V and ff 27 C 1.2 V.
        the common mode of i1, bi, q1 and oi.
======  ==========================================================================  ==============================================

The cases below were worked without a finding.

====================================  ========================================================================================
Case                                  Result
====================================  ========================================================================================
Gm drift after trim, nominal devices  Within +-1 % at every state of run A against its own code at 27 C, 1.2 V. The worst is
                                      -0.91 % (S8). tt moves by +0.19 % at -40 C and -0.46 % at 85 C, and ff (0011 and 0000)
                                      by +0.44 % to -0.40 %.
Linear range of the replica           The tap voltage spans 23.6 mV (ss -40 C 1.08 V, 1111) to 83.2 mV (ff 85 C 1.32 V, 0000).
                                      The large-signal Gm at the tap voltage is 0.997 (tt), 0.999 (ss), 0.988 (ff 0011) and
                                      0.975 (ff 0000) of the small-signal Gm, the same within 0.1 % over temperature, so the
                                      trim takes it out (run G).
Steering pair and its tail            The steering tail keeps 77 to 149 mV of Vsd margin and the pair 0.27 V or more. At the
                                      top code the pair carries 65 % (ss 85 C 1.08 V) and 69 % (ff 85 C 1.32 V) of its tail.
Demand above the steering cap         The pair saturates with 0.3 uA extra at ss 85 C 1.08 V, 1111, with Gm 25 % above its
                                      value there. The clamp then conducts (0.16 and 0.69 uA) and pulls Gm back by up to 1.7
                                      %. The loop returns to the same state when the extra is removed (run F).
Servo loop at ss                      The margin is 72.4 and 75.8 deg at -40 C and 76.7 and 78.9 deg at 85 C (1.08 V, 1101 and
                                      1111), and 44.0 and 46.4 deg at 0000. A one-code step at -40 C settles to 1 % in 5.5 us
                                      (1101 to 1100) and 6.9 us (1111 to 1110) with no overshoot.
Second stable state of the servo      None found. Every forced start of run E returns to the same state, within 5 % in 4.4 to
                                      6.4 us at tt.
Start-up clamp                        Off in normal operation, with a leakage of at most 0.13 nA against Is of 0.46 uA. During
                                      the one-code steps of run D, sb stays 11 mV (ss) and 66 mV (ff) or more below vcm.
Floor current at ff and code 0000     The floor is 0.54 uA (ff -40 C 1.08 V) and 0.87 uA (ff 85 C 1.32 V), about half the pb
                                      current, and the steering pair still carries 0.53 and 0.78 uA. Start-up at ff -40 C 1.32
                                      V, 0000, settles in 15.9 us.
Trim steps and settle check           At ff, 27 C, 1.2 V, in normal mode (the search itself runs in test mode), the search
                                      steps from 1000 to 0100, 1000 to 1100 and 0100 to 0110 settle to 1 % in 11.4, 6.3 and
                                      9.2 us (overshoot 17, 6 and 21 %), well inside the 20 us settle. The check reads the
                                      supply current over the last 20 time points (at most 1 us), shorter than the 8 us
                                      ringing period at ff, but no case of run D fails it.
====================================  ========================================================================================

The noise, idd and top benches, the ac bench at corners other than ss_cold,
the hd3 bench other than at ss_hot, start-up at tt, the servo loop at ff 27
C other than at 1000, and Monte Carlo at ff were not run, to keep this
review within its time. No extracted layout was simulated, since the pole
section holds no OTAs yet.

After this review the replica was made size 8 on twice the tap voltage (66
to 128 mV), with Is = 4 Iv and an 8 pF hold capacitor, which cuts the
share of its offset in Gm by about 2.8 times (S1). A 4-sample Monte Carlo
trial of the ac bench at ss_cold then trimmed every sample to 1101, with fc
from 0.982 to 1.001 MHz and ripple from 0.99 to 1.57 dB. The tap voltage is
still PTAT, so S1 stays open with S2 to S8. The hold capacitor change makes
the servo about 1.5 times faster than the reviewed 3 pF version, so the
phase margin of S2 is not better and was not measured again.

Wiring of the drawn section and CI time
=======================================

The pole section was drawn and extracted with its schematic carrying no
wiring, so no figure of signoff/cbpf.toml held the 9.24 pF of its drawn
wiring, and one whole CI run took 301 CPU-minutes. The cases below were
found and fixed in that work. Figures are from ``signoff sim`` runs of
23 December 2026, on the schematic with the drawn wiring unless the
extracted section is named.

======  ==========================================  ========  ============================================  ==========================================
Case    Failing case                                Severity  Fix                                           Covered by
======  ==========================================  ========  ============================================  ==========================================
G4      The schematic of cpole carried no wiring,   major     tools/wireloads.py copies every wiring        signoff/cpole.toml: own rows
        so the cbpf figures held none of the                  capacitor of the extraction onto the nets of  passband_ripple_extracted (1.5 dB, stretch
        section's 9.24 pF. With the extraction the            the schematic (cells/cpole_wires.sp, 1023     1.2 dB) and centre_frequency_extracted at
        ripple was 1.45 dB at ss_cold and 1.43 at             capacitors, 9.24 pF), instantiated inside     the five corners: 0.88 to 1.33 dB, 1.001
        ss_hot against 0.88 and 1.00 on the                   cpole, empty in its LVS netlist. The same     to 1.036 MHz (extracted).
        schematic, and fc 1.034 MHz at ff_cold.               codes, fc within 0.2 %, irr within 0.06 dB    signoff/cbpf.toml: every row with the
        Cause: the wiring adds about 2 % to each              and ripple within 0.18 dB of the extraction   wiring, ripple 0.90 to 1.26 dB, fc 1.003
        pole node and loads the Gf3 inputs, so the            at the five corners. C3 units 1 % smaller     to 1.035 MHz
        pole section sits below the biquad. At ss             (27.93 um). Gf shunts of size 8 (G4a)
        the code stays and the ripple rises; at ff
        the trim takes the next code (0010 to
        0011), fc rises 2.5 % and the ripple
        falls. The extraction without its wiring
        capacitors gives 0.95 dB at ss_cold
        against 0.875 on the schematic: the drawn
        devices add the rest
G4a     The mode capacitance, read on the whole     major     Shunts of the Gf inputs from size 1 to 8, so  modecap bench on the whole pole section
        section with its wiring, differed by 0.31             the gate is held firmly in test mode          with its wiring: 0.057 to 0.072 % at the
        % at tt and 0.89 % at ss_cold. The Gf                                                               five corners. Once on the extraction at
        cell's output couples to its own gate                                                               ss_cold: 0.137 % (left out of CI for its
        through the stacked input device, and in                                                            260 s)
        test mode a size-1 shunt held that gate
        softly
G6      One CI run took 301 CPU-minutes. The top    major     Clock of the top bench on the logic side      README, Simulation time: the CPU of every
        bench's analog clock cut its time step to             (d_osc); servo second pole moved four times   bench and of a whole clean .ci/run
        3.5 ns (643 s a run); the servo rang for              higher and a 50 kOhm zero (77 to 102 deg,
        14 us after each code step (27 deg at                 settles in 7 us), so the trim settles 8 us a
        ff_hot, code 0000), so the trim settled 10            code; the search reads at the seed's own
        to 25 us a step; the extracted section has            state; the corner state from a power-up at
        2628 MOS devices                                      the corner; hd3 at a 10 ns and start-up at a
                                                              100 ns maximum step. A clean .ci/run took
                                                              150.5 CPU-minutes and 22.5 minutes on 8
                                                              cores
S2      Servo margin under 45 deg at the fast       major     pb diode 16 units with a 1:4 mirror and a     Scratch loop breaks at sc with Blackman's
        corners and code 0000                                 four times larger floor, 50 kOhm in series    formula on the settled filter: 77 to 102
                                                              with the hold capacitor                       deg at five corners, codes 0000, 1000 and
                                                                                                            1111 (1111 not reached at ff_cold). The
                                                                                                            servo loop is not yet a bench row
S7      Start-up margin at ss_cold                  minor     The zero kept at 50 kOhm, since 200 kOhm      startup bench: 8.3 to 17.6 us at the five
                                                              stretched start-up to 23.4 us                 corners
======  ==========================================  ========  ============================================  ==========================================

Tried and taken back: fingers of 6 to 7 um in the OTA's tails, input devices
and sinks, which took the extraction from 2628 to 1764 MOS devices but moved
the ratios to the bias replicas, so the trim no longer moved Gm (code 1111,
14.6 dB at ff_cold). The extraction keeps one finger per unit.

Every code a part lands on
==========================

The corner rows were judged at the code of the ac bench's own trim, while
trim_fsm through the tester model landed one code away at ss and ff, and
the top code 1111 left the OTA tails in triode. The cases below were found
and fixed in this work. Figures are from ``signoff sim`` runs of 23 and 24
December 2026 on the schematic with the drawn wiring of the pole section,
unless a scratch run is named.

======  ==========================================  ========  ============================================  ==========================================
Case    Failing case                                Severity  Fix                                           Covered by
======  ==========================================  ========  ============================================  ==========================================
G7      Two trims, two codes. trim_fsm through the  major     The tester drives a chopped differential      top bench: own rows top_centre_frequency
        tester model ended ss at 1110 and ff at               step of 12.5 mV a side (+, -, +), reads the   and top_passband_ripple from an AC run at
        0011, the ac bench's routine at 1101 and              step gain as half the middle level against    the landed code in normal mode, reloaded
        0010. The tester read its ratio 12 % low              the mean of the outer two, and a 10 mV tone.  from the settled state: 1.013 to 1.020 MHz
        at ss. Its 50 mV single-ended step moved              Both trims then land on the same code at      and 0.92 to 1.11 dB at the five corners.
        the output common mode by about 3 mV                  every corner: 1000 at tt, 1101 at ss, 0010    The code each bench lands on is printed by
        through the CMFB sense pairs, which read              at ff. The ratios at ss_cold (tester against  both
        as 12 to 14 % more passband gain, and the             AC routine) are 0.3958/0.4084,
        lighter-degenerated OTAs compressed its 50            0.6408/0.6612, 0.7709/0.7959 and
        mV tone by 7 %                                        0.7082/0.7310, at ff_cold 0.9654/0.9655,
                                                              0.8345/0.8388, 0.7219/0.7279 and
                                                              0.7792/0.7846, in the order of the search
G1      Common mode at the top code. At 1111 every  critical  Light degeneration of the unit OTA (rppd of   stability bench at codes 0000, 1000 and
        OTA tail was 27 to 37 mV in triode at tt,             365 um per unit, gm R/2 about 0.33), so the   1111: cmfb_stability 58 to 62 deg at the
        so the Gm cells passed input common mode              tail current grows less from 1000 to 1111.    five corners. Scratch run of the common-
        and the CMFB loop gain at 100 Hz fell                 Tails of 3 um per unit, CMFB tails of 0.6 um  mode kick (0.2 pC at bi) at ff_hot and
        below 0 dB at i1/q1 and bi/bq                         per unit, lead MIM of 70 fF per unit. The     ss_cold, codes 0000, 1000 and 1111: 84 to
        (cmfb_stability 0 deg at tt)                          replica is size 16 on a tap voltage 0.75      106 mV peak to peak at the kick, under 3
                                                              times lower, within the lighter OTA's linear  uV peak to peak from 10 us after it, so it
                                                              range. Half of the vcm drop is rhigh, so vcm  decays
                                                              sits lower at -40 C. At 1111 the tails keep
                                                              60 mV of margin at ss_cold and the cascodes
                                                              36 mV at ss_hot (ota bench point)
G2      No figure at ss_cold. The stability bench   major     The stability bench reaches code 1000 by a    stability bench: cmfb_stability and
        moved from its seed to the corner with a              supply ramp at the corner in normal mode, as  buffer_stability have their ss_cold
        supply ramp that was added again after the            at power-up, and 1111 and 0000 from it. No    figures. startup bench: 17.4 us at ss_cold
        reload from the seed's nodesets, so the               second state was found at ss, 1.08 V, -40 C:
        corner ran at 0.96 V at ss and 1.44 V at              start-ups from power-up at codes 0000, 1000
        ff, and the state never settled                       and 1111, slow ramps and an en edge all
                                                              reach the same running state (independent
                                                              review)
G3      The servo had no bench. Its margin was      major     The servo is a loop of the stability bench    own row servo_stability: 55.8 to 68.6 deg
        38.7 deg at ff 85 C 1.32 V code 0000 on               (kind servo), broken by Blackman's formula    at the five corners and codes 0000, 1000
        the 3 pF hold and a size-4 replica, with              at sa and sb of the listed bias with its      and 1111. startup bench: 17.4 us at
        25 to 31 % overshoot on one-code steps                hold net alterable by name. Checked once      ss_cold
        (S2)                                                  against a broken copy of the loop at ff_hot,
                                                              0000: 54.60 deg against 54.36. The S2 fix
                                                              (16-unit pb diode, 50 kOhm zero) holds
                                                              start-up within its row
G5      Mismatch beyond image rejection. The Monte  major     Own rows centre_frequency_mc and              own rows, 30 samples at ss_cold and
        Carlo runs printed fc and ripple but no               passband_ripple_mc on the runs of             ss_hot: fc 0.983 to 1.070 MHz, ripple 0.92
        row read them. The tap voltage is PTAT, so            image_rejection_mc. Three attempts, recorded  to 1.65 dB, 2 outside each (unmet, in
        the replica's offset and the mismatch of              in doc/failures.rst, leave 2 of 60 samples    signoff/pending). image_rejection_mc met
        the Iv and Is mirrors, trimmed at 27 C,               outside each row. With the replica's          with every sample converged (32.98 dB,
        turn into drift at -40 and 85 C (S1)                  mismatch switched off, sample 10 at ss_cold   mean minus 3 sigma)
                                                              moves from 0.983 MHz and 1.65 dB to 1.007
                                                              MHz and 1.01 dB, which locates the cause
C1      Replica common mode at a crossing. With     major     0.5 pF from each of sa and sb to vss. The     stability bench, loop rep in
        slow devices, fast passives, -40 C and                loop rep is read in the stability bench with  cmfb_stability: 77 to 87 deg at code 1000,
        1.08 V the ota bench's bias rang at 2.1               the replica's cm net and sc held together.    five corners (51 to 62 before). make
        MHz, the replica outputs sa and sb moving             The start-up ramp of the same crossing        crossings (doc/crossings.rst): every
        together by 0.4 V. Its CMFB holds sa and              failed on a time step and now has a           crossing gives figures
        sb against device capacitance alone, and              breakpoint every 5 %
        no bench read that loop
G8      Unloaded outputs give 1.64 dB of ripple at  major     Datasheet sections 2 and 3 state both         Scratch runs, 24 December
        ff_cold (extracted), and levels averaged
        over whole chops trim tt to 0101. The
        datasheet set neither condition
======  ==========================================  ========  ============================================  ==========================================

Independent review of the changed OTA and bias
----------------------------------------------

The changed OTA and bias were given to a reviewer that had no part in the
change, with the specification, the sources of 4899b6b and the benches. It
worked the slow, cold and top-code cases by its own scratch runs of the
schematic and reported the findings below.

======  ==========================================  ========  ============================================  ==========================================
Case    Failing case                                Severity  Fix                                           Covered by
======  ==========================================  ========  ============================================  ==========================================
V1      The CMFB devices of the unit OTA were       minor     CMFB devices fingered at most 7.5 um a        Every bench, since the OTA is in each
        single fingers of 0.3 um per unit times n,            finger
        wider than the model's range per finger at
        large n
V2      At ss_hot the sink cascodes leave           minor     None. HD3 at ss_hot is met with it            hd3 bench at ss_hot
        saturation by 25 to 53 mV on a 95 mV
        output swing
V3      Start-up at ss_cold takes 22.1 us at code   minor     None. No corner lands at 0000 and trim_fsm    startup bench at code 1000 (17.4 us at
        0000, over the 20 us row, which is judged             resets to 1000                                ss_cold)
        at 1000
V4      tools/gm_drift.py printed a failed AC run   minor     Each point names the plot it was read from,   tests/test_gm_drift.py
        as a drift of -99.9 %                                 and a point read outside an AC plot is a gap
======  ==========================================  ========  ============================================  ==========================================

The review found no fault in the servo margins (54.6 to 91.1 deg in its own
runs), the tap voltage (35 to 124 mV, large-signal against small-signal Gm
0.88 to 0.91 at 0000), the drift of the unit Gm (within 0.9 %), the CMFB and
buffer margins, the vcm window, and the ac, hd3 and noise figures.
