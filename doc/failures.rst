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
    stops without figures otherwise. The supply current, vcm and the output
    offsets are now checked after every transient and operating point of the
    trim routine as well.

Operating point at slow and cold
    At ss_cold every operating point of the filter fell through gmin and
    source stepping to ngspice's transient fallback (about 50 s each), and in
    the Monte Carlo runs at ss_cold most of them did, so one sample took up
    to 8 minutes and the whole CI run about an hour. Short runs at ss,
    -40 C, 1.08 V showed two causes. The bias alone already fails from
    scratch there (it converges at -30 C). The filter on ideal bias sources
    fails with reltol 1e-4 even from nodesets of its own exact state, and
    converges in 9 iterations with reltol 1e-3. Nodesets taken at another
    code mislead gmin stepping. Fix: the trim routine takes one seed
    operating point at the trim conditions and reaches every later state (the
    next trial code, then the corner in normal mode) by a short transient
    from the last one. It sources the deck again with nodesets and .ic cards
    from the settled state and runs every later operating point with reltol
    1e-3, where Newton converges directly. The nominal runs at the five
    corners give the same figures as before and use no transient fallback
    after the seed.

Transients from .ic cards
    The first version of the reload wrote .ic cards on the nodes that the
    bench's own sources hold (the vcm-referred input sources), and the
    transients with uic stopped on a time step at ss at once. Fix: nodeset.py
    skips every node of a top-level voltage, controlled or B source. At ff
    the same transients still stopped after 0.2 us, and with rshunt=1e12
    (1 TOhm from every node to ground, far below any junction leakage) they
    run. The node that floats is not yet found.

Steered trim DAC legs
    Steering the off legs of the trim DAC to a rail, instead of leaving them
    open, let the seed operating point of the bias converge at ss_cold, but
    the start-up bench then stopped on a time step at ss_cold. It was taken
    out again, since the transient reload no longer needs it.

Monte Carlo samples that leave the running state
    In the CI run of 23 December, 8 of the 60 Monte Carlo samples of the ac
    bench stopped without figures. In some the first settle transient stopped
    on a time step at about 0.25 us, and in others the supply current rose to
    about 4 mA after a code step and did not settle. In 2 samples the check
    operating point after a reload needed ngspice's transient fallback,
    although the AC runs that took the readings converged without it. The
    cause is not yet found, so the row stays pending.

Block benches on the fallback
    The ota and modecap benches (and the stability bench before it was
    rewritten with loop breaks) took their operating point from scratch,
    and at ss_cold ngspice reached it only by its transient fallback
    (signoff noted it for modecap in the CI run of 10a90d9). Fix for
    modecap: its state comes from a supply ramp and a nodeset reload, and
    the operating point of each mode is checked before its AC run. The ota
    bench had no such note in that run and is unchanged.

Common-mode loops read without a loop break
    The stability bench read each node's common-mode loop as H/(1-H) from
    the node's response to the vcm reference, which is no loop break, and
    found no crossing at three corners. A series break in the node's wires
    is none either: every OTA senses its outputs on the pin it drives, so
    its CMFB loop closes inside it, and Tian's double injection there reads
    -29 dB at bi (tt, code 1000). Fix: the bench holds the cm nets of all
    OTAs on a node and applies Blackman's formula at the node (two AC runs
    per node and code), checked against Tian on a copy of the OTA with its
    sense gates on pins of their own (margins within 1.6 deg). It shows a
    design fault that is still open: the Gm cells pass input common mode to
    their outputs (a size-29 OTA at tt, code 1111: -49 uS against 94 uS of
    Gm, tails at 0.17 V source-drain), so the pairs bi/bq and i1/bi close
    positive common-mode feedback, and at code 1111 each node's CMFB barely
    overcomes it: 14 deg at tt, no 0 dB crossing at ff_cold, -3.8 deg at
    ff_hot, where a 0.2 pC common-mode kick at bi leaves a lasting 7.4 MHz
    oscillation of 138 mV peak to peak.

Drift of the constant-gm current trim
    Trimmed at 27 C and 1.2 V, the unit OTA's Gm on the old bias moved up to
    +7 % at -40 C on the fast corner and about 11 % per volt of supply. The
    trim DAC moved the OTA's current density away from the core's, the core
    and the OTA input ran at different lengths, and no PMOS mirror was
    cascoded. Measured with the core's PMOS mirrors cascoded and rhigh mixed
    into the core resistor, the drift still depended on process and code by
    up to 2 %. Fix: a Gm servo. A replica OTA is held at Gm = 1/(4 R) against
    a tapped rppd string with a short rhigh piece for its TC, and the trim
    selects the tap. Unit Gm now stays within -0.6 % and +0.5 % at the codes
    where each process trims (3, 8 and 13) over -40 to 85 C and 1.08 to
    1.32 V (scratch sweep of the unit OTA on the bias, schematic).

Mirror ratios with unequal fingers
    The first servo kept the multiplying trim chain for its compare current.
    Mirrors of equal total width but different finger widths gave ratios of
    1.18 at tt and 1.30 at ff instead of 1. Fix: the tap string took the
    trim over, and the mirrors that remain use the fingers of their
    reference.

Dead state of the servo
    With no current on pb the replica's sinks are off, its outputs float to
    the supply and starve the steering pair, so the supply-ramp and enable
    cases of the start-up bench settled at about 20 uA. Fix: a fixed floor
    of about a quarter of the mid-code pb current, and a clamp from sa to
    vcm gated by sb that only conducts while the outputs sit more than a
    threshold above vcm. Start-up then settles in 11 to 18 us.

Kick at the start of transients from .ic cards
    With uic, ngspice started the settle transients from the .ic node
    voltages but from zero on the models' internal nodes. The supply current
    read 50 mA at the first step and vcm dropped to 0.11 V for a moment, on
    the old bias too. The old circuit recovered from it, the servo did not
    always. Fix: the transients run without uic, so ngspice first solves the
    internal nodes with the .ic nodes held, and start from a consistent
    state.

Maximum time step of the settle transients
    With a 100 ns maximum step the transients after a large code step (1000
    to 1111) stopped on a time step at the vcm copy of the input sources. At
    50 ns they run, about 15 % slower.

Supply step at the corner move
    Moving from 1.2 V to the corner's supply at the start of a transient
    kicked every node held by its .ic card, and the move to ff_hot stopped on
    a time step. Fix: v_cramp ramps the supply over 2 us.

Netting Gm2 and Gm6
    Taking Gm2 from 10 to 9 units and Gm6 from 17 to 16 to net the node loss
    raised the prototype's Q, so the trim, which reads its -3 dB point,
    chose a lower code and fc fell to 0.955 MHz at tt with 2.6 dB of ripple.
    It was taken back. The loss was cut at its cause instead: the NMOS
    cascodes went from 1 um to 2 um, which raised Gm*Rout at ss_hot and code
    1101 from 43.5 dB to 47.7 dB.

Dummy Gf load over corners
    With the stacked input the Gf input capacitance grew, and a dummy MIM
    sized at tt left the mode capacitance 0.28 to 0.37 % apart at the other
    corners, since the MIM moves 10 % with the cap corner and the gate
    capacitance does not. Fix: the dummy is a PMOS gate of 1.4 um per Gf unit
    plus the MIM for the shunt junction, which gives 0.004 to 0.13 %.

Tester timing of the top bench
    With the servo the top bench at tt trimmed to 1111 and gave 29.3 dB. Its
    transient started from an operating point that needed ngspice's
    transient fallback, and the tester's windows came 7 us after each code
    step, so the passband step and every tone were read while the servo was
    still settling. Fix: both decks start at power-up with trim_fsm in reset
    and every tester event 15 us later, and the decisions are 22 us apart
    instead of 15 us, which gives the servo 15 us after each trial code.

Seed operating point with the servo
    At ss the seed operating point of the trim routine failed in gmin and
    source stepping, and in one of four Monte Carlo samples and at the
    nominal point the transient fallback failed too. Fix: the seed state
    comes from a supply ramp at power-up, as in the start-up bench.

Clock of the top bench
    The top bench drove trim_fsm's 10 MHz clock from an analog pulse source.
    Its four corners a period were time-step breakpoints, so the filter was
    solved every 3.5 ns on average (31,605 points for the 111 us
    calibration) and one top run took 643 s. Fix: the clock is a digital
    oscillator (d_osc) on the logic side, which the filter never sees. The
    same run takes 204 s and gives the same code and 34.54 dB against
    34.53 dB at tt.

Second pole of the Gm servo
    The pb line carries the tail gates of every OTA, and its 4-unit diode put
    the servo's second pole at 100 to 200 kHz, next to the crossing. The
    margin was 27 to 33 deg at code 0000 at tt, ss_cold and ff_hot, and a
    code step rang for 14 us at ff_hot, which set the settle transients of
    every bench. A 200 kOhm rppd in series with the hold capacitor gave 76 to
    105 deg, but left a slow tail that stretched start-up at ss_cold from
    18.8 us to 23.4 us, over the 20 us row. Fix: the pb diode is 16 units
    with a 1:4 mirror from the steering pair and a four times larger floor,
    which moves the pole four times higher, and a 50 kOhm zero sits just
    above the crossing. The margin is 77 to 102 deg at the five corners and
    codes 0000, 1000 and 1111 (1111 not reached at ff_cold), a code step
    settles to 0.3 % in 7 us or less, and start-up at ss_cold takes 16.8 us.

Wider OTA fingers
    To cut the devices of the extracted section, the tails, input devices
    and sinks of the unit OTA were drawn with fingers of 6 to 7 um instead of
    one finger per unit (2, 1.5 and 1.2 um), which took the extraction from
    2628 to 1764 MOS devices. The replicas in the bias still had the narrow
    fingers, so their ratios to the OTAs moved, the trim no longer moved Gm
    (ratios 0.77 to 0.83 over the whole search at ss_cold) and the filter
    ended at code 1111 with 14.6 dB of image rejection at ff_cold. It was
    taken back, since every OTA size would need the same finger width for
    its ratios to hold.

Wiring of the drawn section in its LVS netlist
    The first copy of the extracted wiring was put into cells/cpole.sp,
    ota.sp and gfsw.sp as kit cparasitic capacitors. signoff's LVS refuses
    them in the netlist of a drawn cell. Fix: the capacitors form their own
    subcircuit, cpole_wires, instantiated inside cpole. signoff/cbpf.toml
    includes it from cells/cpole_wires.sp, and the LVS netlist of
    signoff/cpole.toml takes the empty one from cells/cpole_wires_lvs.sp.

Soft shunts at the Gf inputs
    With the whole pole section in the modecap bench, the node capacitance
    differed by 0.31 % at tt and 0.89 % at ss_cold between the modes, against
    0.01 % on one Gf pair alone. The stacked input device of each Gf cell
    couples its output node back to its gate, and in test mode a size-1
    shunt held that gate, so the Gf cell loaded its own output node in test
    mode only. Fix: shunts of size 8, which give 0.05 % or less at tt,
    ss_cold and ff_hot.

Tail headroom at the top code
    At code 1111 the servo asked the degenerated OTA for about 36 % more Gm
    than at 1000, which it could only give with much more tail current, and
    every tail was 27 to 37 mV in triode at tt. The Gm cells then passed
    input common mode, and the common-mode loops of i1/q1 and bi/bq had no
    gain left at 100 Hz. Fix: light degeneration (365 um of rppd per unit),
    tails of 3 um per unit, a size-16 replica on a tap voltage 0.75 times
    lower, and half of the vcm drop in rhigh. cmfb_stability is 58 to 62 deg
    at every corner and code.

Supply of the stability bench after its seed
    The stability bench took its seed at the trim conditions and moved to the
    corner by adding the supply step on v_cramp. After the reload from the
    seed's nodesets, v_csup was back at the corner's supply, so the step was
    added twice and the corner ran at 0.96 V at ss and 1.44 V at ff. The state
    never settled at ss_cold and ff_cold, and the bench gave no figure there.
    Fix: code 1000 comes from a supply ramp at the corner, as at power-up.

Tester readings of the top bench
    trim_fsm landed one code away from the ac bench's trim at ss and ff. The
    tester's 50 mV single-ended step moved the output common mode by about
    3 mV through the CMFB sense pairs, which it read as 12 to 14 % more
    passband gain, and the lighter-degenerated OTAs compressed its 50 mV tone
    by 7 %. At ss the common mode also drifted 3 mV after the switch to test
    mode. Fix: a differential step chopped +, -, + at 12.5 mV a side, read as
    the middle level against the mean of the outer two, and a 10 mV tone.
    Both trims land on the same code at every corner, with ratios within 1 %
    at tt and ff and 3 % at ss.

Digital clock of the top bench
    The d_osc clock of trim_fsm stopped runs of the top bench with time
    reversal errors from the Icarus shim. Fix: the clock is an analog pulse
    source again, at 2.5 MHz, which the search needs no faster. One top run
    takes about 410 s.

Operating point of the ota bench
    The ota bench took its operating point from scratch. At ss_cold gmin and
    source stepping failed and ngspice fell back to a transient op without an
    error. Fix: the state comes from a supply ramp and is reloaded as
    nodesets, and the supply current and nodes are checked before the AC runs.

Drift of the trimmed Gm under mismatch
    In the Monte Carlo runs of the ac bench (30 samples at ss_cold and
    ss_hot), 2 samples miss the fc row and 2 the ripple row, all at ss_cold.
    Each sample is trimmed at 27 C and 1.2 V. The tap voltage is PTAT, so an
    offset of the replica, or a mismatch of the Iv and Is mirrors, that the
    trim takes out at 27 C comes back at -40 C. Rerunning sample 10 at
    ss_cold with the replica's mismatch switched off (mm_ok=0) moves it from
    0.983 MHz and 1.65 dB to 1.007 MHz and 1.01 dB, and sample 26 from 1.070
    to 1.036 MHz. With the whole bias free of mismatch sample 26 gives 1.012
    MHz. The samples that miss the ripple row are those whose fc falls at
    -40 C at codes 1110 and 1111. Three attempts were made.

    1. Replica from size 8 to 16 on a tap voltage 0.75 times lower, with
       Is = 6 Iv (this design). 30 samples: fc 0.983 to 1.070 MHz, ripple
       0.92 to 1.65 dB, 2 outside each row.
    2. Core resistor in rsil instead of rppd, to flatten the tap voltage over
       temperature. tools/gm_drift.py gave +7 % at -40 C and code 0000, much
       worse than the +0.8 % of rppd, so it was not run in Monte Carlo.
    3. The Iv mirrors at twice their area on a string of twice the width, the
       replica at size 32 with Is = 12 Iv, and the hold capacitor and zero
       scaled with it (a size-64 replica on a 32 pF hold went into a limit
       cycle of the servo at ss_cold). Rerun on the four worst samples at
       ss_cold and two at ss_hot, sample 26 improved from 1.070 to 1.031
       MHz, but the wider string moved each sample one code up, and samples
       10 and 28 stayed at 0.984 and 0.985 MHz with 1.64 and 1.59 dB, at
       codes 1111 and 1110.

    After the 0.5 pF capacitors on the replica outputs were added, the CI run
    of 24 December gave fc from 0.982 to 1.061 MHz (1 outside) and ripple
    from 0.91 to 1.75 dB (4 outside). The added devices shift the random
    sequence of every device after them, so these are other samples, not the
    same ones moved. The rows stay unmet with these figures. The fix at the
    cause is a tap voltage that is flat over temperature (Iv from a
    bandgap-like sum of PTAT and CTAT currents) or an offset-cancelled
    replica, both changes of the bias architecture.

Common mode of the servo's replica outputs
    At the crossing of slow devices with fast passives (-40 C, 1.08 V, code
    0010) the ota bench did not settle. Its bias rang at 2.1 MHz, with the
    supply current between 43 and 82 uA and vcm between 0.36 and 0.49 V, and
    the replica outputs sa and sb swung together by about 0.4 V. The
    replica's own CMFB holds sa and sb against device capacitance alone, and
    with only one OTA on pb and vcm it had no margin left. No bench read that
    loop. Fix: 0.5 pF from each of sa and sb to vss, and the loop (rep) in
    the stability bench, read with the replica's cm net and sc held together,
    since with the cm net held alone a loop through sc and pb resonates near
    80 kHz and the phase of T is ambiguous there. The margin at code 1000
    went from 51 to 62 deg to 77 to 87 deg at the five corners. Capacitors
    of 1 and 2 pF to vss stopped the 1000 to 1111 step of the stability bench
    at ff_cold on a time step, which 0.5 pF did not, nor 1 pF to vdd. That
    failure looked numerical, since every node was smooth up to it.

Time step of the fast supply ramp
    At the same crossing the start-up bench stopped on a time step 0.32 us
    into its 1 us supply ramp, with the 100 ns maximum step. Fix: the ramp
    has a breakpoint every 5 %, which bounds the step during the ramp only.
    It then settles in 16.4 us there.

Trim step
    The model sweeps of every code give steps of 3.6 % to 4.2 % of fc
    between adjacent codes at the five corners, against the 3.1 % that the
    frequency budget of the design plan gives the search residue. The tap
    string steps Gm by about 4.5 % a code, and fc follows Gm. Not mended: a
    finer step needs a fifth trim bit or a narrower range, and the trimmed
    fc still meets its row at every corner with 2 % or more to spare.

CPU of the whole run
    The clean run of .ci/run on commit 1be1ab9, the first with the model
    bench and its fault, took 192.5 CPU-minutes, over the budget of 180. The
    model bench added 12.8 CPU-minutes with its fault runs, and every other
    bench took 15 to 25 % more CPU per run than in the clean run of d6af4a0
    earlier the same day (152.9 CPU-minutes without the model). Running the
    power-up transients of benches/trim.inc at reltol 1e-3 instead of 1e-4
    stopped 14 of 60 Monte Carlo samples at ss_cold on a time step, and 6 of
    60 with only the power-up at the trim conditions changed, so both were
    taken back. The next clean run of the same sources took 177.4
    CPU-minutes, within the budget by a small margin. The top bench's
    calibration transient (250 s of its 400 s) and the Monte Carlo runs of
    ac are where the CPU is, and are the places to cut for more margin. A
    third clean run of the same circuits and benches, on commit 4ca04e7,
    took 195.9 CPU-minutes, over the budget. Not mended yet.

Case of included file names in the model's netlist reader
    model/netlist.py lower-cased every netlist line, file names included,
    so in a clone under a folder with capitals (a mktemp name such as
    /tmp/ci7.8Dr4) it could not open cells/cpole_wires.sp and three tests
    of the model bench failed at the start of CI. Fix: the reader keeps the
    case of the lines it follows as includes, and a test reads a file from a
    folder with capitals.

Conditions of use missing from the datasheet
    The pin table read as if 0.5 pF were the most that an output may drive,
    while C3 is sized with that load included, and its section 3 did not say
    where in each chop of the step a level is read. Scratch ``signoff sim``
    runs of 24 December 2026, on copies of the benches, showed a miss from
    each. With the four outputs at 1 fF instead of 0.5 pF, the filter with
    the pole section extracted trims to 0010 at ff_cold as before and gives
    fc 1.0275 MHz and 1.64 dB of ripple, against 1.0240 MHz and 1.35 dB with
    the load. With each level the mean of its whole 4 us chop, the top bench
    at tt reads the step gain as 0.357 against 0.492 over the last 1 us, so
    trim_fsm ends at 0101 instead of 1000, with fc 0.918 MHz and 5.50 dB of
    ripple (schematic). Fix: the datasheet states both conditions that the
    benches use, the output load as part of C3 and the level read over the
    last 1 us of each chop.
