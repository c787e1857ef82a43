Design review table
===================

The table below holds one line for each finding of the plan's review (R1 to
R9), the case found later for the mode capacitance (M1), the first
circuit's own finding (A1) and the operating-point finding on the landed
circuit (F3, F5, F7). The other findings on the landed circuit (F1, F2,
F4, F6, F8) are still being worked and have no line yet. "Covered by" names the bench or run that holds
the case today. Where a part is not built yet, that is said, and only what
was run is called covered.

======  ==========================================  ========  ============================================  ==========================================
Case    Failing case                                Severity  Fix                                           Covered by
======  ==========================================  ========  ============================================  ==========================================
R1      A common scale error keeps the ripple       major     Trim aims wide (threshold 0.757), no Gf/Gm    ac bench at the five corners (centre and
        over 0.4 to 1.6 MHz under 1.5 dB only                 skew, window budget in the plan               ripple rows). Open: ripple misses at
        from -2.3 % to about +5 %                                                                           ss_hot and ff_cold (signoff/pending).
                                                                                                            The model's code sweep is not built
R2      The DAC range holds only if gm follows I;   major     Range and step law from the gm/ID tables      ac bench prints the code at every corner.
        slow parts end at code 1111                                                                         Open: ss trims to 1110 or 1111, ff to
                                                                                                            0001. The crossing runs are not built
R3      No vcm window at ss_cold, 1.08 V, top code  major     PMOS input pair, vcm from a replica           All rows at ss_cold. The crossing run
                                                                                                            with saturation margins is not built
R4      The trim reads the -3 dB point, which       major     Gm*Rout of 46 dB or more, net damping         ota bench, own row ota_gain: 41.5 dB at tt
        moves with damping and excess phase                   within +-1.5 %, half slices                   (schematic), open
R5      Parallel CMFB loops on one node lose        major     Judge each node with all its OTAs attached    stability bench: each node's CMFB loops
        margin, and offsets shift load currents                                                             broken together at the OTAs' cm nets
                                                                                                            (Blackman), codes 0000, 1000, 1111, five
                                                                                                            corners. Open: 14 deg at tt, 0 and below
                                                                                                            at ff, code 1111, from positive common-
                                                                                                            mode feedback through the Gm cells
R6      Mean minus 3 sigma of 30 samples falls      major     Random image under 0.5 % per axis             image_rejection_mc at ss_cold and ss_hot,
        to 20.5 dB with the first budget                                                                    30 samples each. The model's long Monte
                                                                                                            Carlo is not built
R7      Separate synchronisers of flag and strobe   major     Strobe edge seen twice after two flops,       tests/test_trim_fsm_cosim.py runs the
        let a decision use a stale flag                       flag sampled one clock later                  search in Icarus and in d_cosim. The
                                                                                                            sequences of the logic bench (edge,
                                                                                                            late flag, glitch, reset) are not built
R8      One transient holds one temperature, so a   minor     Calibration transient at vtrim and ttrim,     top bench, function_typical and function
        single top run hides the drift after trim             then normal mode with the code through load   rows at the five corners
R9      cpole has no locked configuration of its    minor     cpole.limits.toml locked before drawing       The locked file is copied into signoff/.
        own, so it cannot be drawn and signed off                                                           signoff/cpole.toml: drc, lvs, pex and
                                                                                                            image_rejection_extracted at the five
                                                                                                            corners on the drawn section
M1      Opening the cross-coupling removes the Gf   major     gfsw puts dummy MIM loads on the integrator   modecap bench, own row mode_capacitance
        input load, so trim and normal mode see               nodes through equal switches in test mode     (max 0.25 %): 0.0014 % at tt (schematic).
        different node capacitance                                                                          Not yet checked on an extracted layout
A1      NMOS input pair: intrinsic gain about 30    major     PMOS input pair with bulk on source,          ota bench: Gm*Rout 41.5 dB at tt, below
        at L = 2 um, too low for Gm*Rout                      cascoded NMOS sinks                           46 dB, still open (see R4)
F3      Operating points at ss_cold fell through    major     States reached by transients and reloaded     ac, hd3, noise and idd at the five corners
        to ngspice's transient fallback, and a                with nodesets, reltol 1e-3 for Newton, the    with no transient fallback after the seed;
        Monte Carlo sample decided on one                     run stops on a dead or unsettled state        Monte Carlo samples that leave the running
                                                                                                            state stop without figures (open, pending)
F5      The ota and modecap benches fed no row,     minor     Own rows ota_gain (min 46 dB) and             ota and modecap at the five corners in
        so CI never ran them                                  mode_capacitance (max 0.25 %)                 every CI run; ota_gain is pending
F7      The review table held R1 to R9 as one       minor     One line per finding                          This table
        placeholder line
======  ==========================================  ========  ============================================  ==========================================
