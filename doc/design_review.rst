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
                                                                                                            The crossing runs are not built
R3      No vcm window at ss_cold, 1.08 V, top code  major     PMOS input pair, vcm from a replica           All rows at ss_cold. Open: at ss_cold and
                                                                                                            code 1000 vcm sits near 0.35 V, under the
                                                                                                            sink side's need (stability bench state).
                                                                                                            The crossing run is not built
R4      The trim reads the -3 dB point, which       major     Stacked input device, 2 um sink cascodes,     ota bench, own row ota_gain: 49.4 to 53.0
        moves with damping and excess phase                   lead zero of 20 fF per unit                   dB at code 1000, phase -0.24 to -0.06 deg
                                                                                                            at the five corners (schematic)
R5      Parallel CMFB loops on one node lose        major     Judge each node with all its OTAs attached    stability bench with loop breaks at the
        margin, and offsets shift load currents                                                             OTAs' cm nets, codes 0000, 1000, 1111.
                                                                                                            Open: at 1111 no crossing at tt, 27.9 deg
                                                                                                            at ss_hot (see F4)
R6      Mean minus 3 sigma of 30 samples falls to   major     Random image under 0.5 % per axis             image_rejection_mc, 30 samples at ss_cold
        20.5 dB with the first budget                                                                       and ss_hot. The model's long Monte Carlo
                                                                                                            is not built
R7      Separate synchronisers of flag and strobe   major     Strobe edge seen twice after two flops, flag  tests/test_trim_fsm_cosim.py runs the
        let a decision use a stale flag                       sampled one clock later                       search in Icarus and in d_cosim. The logic
                                                                                                            bench's sequences are not built
R8      One transient holds one temperature, so a   minor     Calibration transient at vtrim and ttrim,     top bench, function_typical and function
        single top run hides the drift after trim             then normal mode with the code through load   rows at the five corners
R9      cpole has no locked configuration of its    minor     cpole.limits.toml locked before drawing       signoff/cpole.toml: drc, lvs, pex and
        own, so it cannot be drawn and signed off                                                           image_rejection_extracted at the five
                                                                                                            corners on the drawn section
M1      Opening the cross-coupling removes the Gf   major     gfsw puts a dummy PMOS gate and MIM on the    modecap bench, own row mode_capacitance:
        input load, so trim and normal mode see               node through equal switches in test mode      0.007 to 0.018 % at the five corners
        different node capacitance                                                                          (schematic). Not yet run on the extracted
                                                                                                            section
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
        sample decided on one                                 reload with nodesets, stop on a dead or       at ss_cold converged. Open: ota and
                                                              unsettled state                               modecap still take their ss_cold op from
                                                                                                            scratch
F4      The stability bench read H/(1-H), which is  major     Blackman loop breaks at the OTAs' cm nets,    stability bench at five corners. Open: at
        no loop break, and found no crossing at               checked against Tian; buffer read the same    1111 the common-mode loops of i1 and bi
        three corners                                         way                                           stay below 0 dB at tt, and at ss_cold and
                                                                                                            ff_cold the op at code 1000 falls to a
                                                                                                            dead state
F5      The ota and modecap benches fed no row, so  minor     Own rows ota_gain (min 46 dB) and             ota and modecap at the five corners in
        CI never ran them                                     mode_capacitance (max 0.25 %)                 every CI run, both met
F6      CI over 30 minutes, Monte Carlo several     major     Budget per bench and configuration in the     README, Simulation time. Open: the
        times a nominal run                                   README                                        extracted cpole runs take 370 to 980 s
                                                                                                            each
F7      The review table held R1 to R9 as one       minor     One line per finding                          This table
        placeholder line
F8      ss ended the search at 1111 and ff at       major     4.5 % steps centred on tt, trim by the tap    ac bench: ss at 1101, ff at 0010, tt at
        0001, no code left for mismatch                       string                                        1000. Open: range_error is not yet printed
                                                                                                            by the top bench as an own row
======  ==========================================  ========  ============================================  ==========================================
