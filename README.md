# cbpf: complex bandpass channel filter

cbpf is the channel filter of a Bluetooth low-IF receiver on IHP SG13G2: a
third-order OTA-C complex bandpass filter centred at +1.0 MHz, built from one
complex biquad and one complex real pole, with a constant-gm bias, a Gm
servo whose 4-bit trim sets every OTA's bias current, cross-coupling switches, a test mux and buffer, and a SystemVerilog trim
state machine (trim_fsm).

## Block diagram

```
 inip/inin --+--> [cbiquad: Gm1..Gm4, C1, C2] --> [cpole: Gm5, Gm6, C3] --> outip/outin
             |        ^  Gf1, Gf2  |                   ^  Gf3  |
             |        |  (gfsw)    v                   |(gfsw) v
 inqp/inqn --+--> [cbiquad Q path] ------------> [cpole Q path] ----------> outqp/outqn

 [bias: constant-gm core, start-up, Gm servo on a tapped rppd string, vcm replica] --> pb nb vcn vcm
 [trim_fsm] --> test, trim[3:0] --> bias DAC, gfsw (cross-coupling), amux, tbuf
 [amux] --> [tbuf] --> atest (test mode only, Hi-Z in normal mode)
```

## Results

doc/datasheet.rst gives every row at the five corners, the Monte Carlo
figures, the drift after trim, the crossings and the plots. The table below
gives the worst corner of each row from the clean CI run of commit d6af4a0
(24 December 2026, `time bash .ci/run` on a clean clone, figures from
build/signoff/*/spec/values.csv). The schematic carries the drawn wiring of
the pole section, and the extracted view simulates that section from its
layout in signoff/cpole.toml.

| Row (limit) | Worst | Corner | View | Bench |
|---|---|---|---|---|
| image_rejection (min 30 dB, stretch 33) | 34.16 dB | ss_hot | schematic | ac |
| image_rejection_extracted (min 30 dB) | 34.09 dB | ss_hot | extracted | ac |
| image_rejection_mc (mean - 3 sigma, min 24 dB) | 33.10 dB | ss_cold, 30 samples | schematic | ac |
| centre_frequency (0.95 to 1.05 MHz) | 1.0156 to 1.0232 MHz | ff_hot, tt | schematic | ac |
| centre_frequency_extracted, own row | 1.0165 to 1.0249 MHz | ff_hot, tt | extracted | ac |
| passband_ripple (max 1.5 dB) | 1.26 dB | ff_cold | schematic | ac |
| passband_ripple_extracted, own row (max 1.5, stretch 1.2) | 1.34 dB | ff_cold | extracted | ac |
| function (min 30 dB) | 34.37 dB | ss_hot | schematic | top |
| top_centre_frequency, top_passband_ripple, own rows | 1.0156 to 1.0232 MHz, 1.26 dB | | schematic | top |
| hd3 (max -40 dBc, stretch -50) | -42.9 dBc | ff_cold | schematic | hd3 |
| input_noise (max 150 uVrms) | 75.9 uVrms | ff_hot | schematic | noise |
| supply_current (max 900 uA, tt) | 459 uA | tt | schematic | idd |
| cmfb_stability (min 45 deg) | 58.0 deg | ff_hot | schematic | stability |
| buffer_stability (min 45 deg) | 62.6 deg | ff_hot | schematic | stability |
| servo_stability, own row (min 45 deg) | 56.0 deg | ff_hot | schematic | stability |
| bias_startup (max 20 us) | 17.9 us | ss_cold | schematic | startup |
| ota_gain, own row (min 46 dB) | 52.9 dB | ss_hot | schematic | ota |
| mode_capacitance, own row (max 0.25 %) | 0.184 % | ff_hot | schematic | modecap |
| centre_frequency_mc, own row | **0.982 to 1.061 MHz, 1 of 60 outside** | ss_cold | schematic | ac |
| passband_ripple_mc, own row (max 1.5 dB) | **1.75 dB, 4 of 60 outside** | ss_cold | schematic | ac |
| logic_bench, logic_reset, flow rows | met | | | logic, flow |

The ac bench's trim routine and trim_fsm through the tester land on the
same code at every corner: 1000 at tt, 1101 at ss and 0010 at ff. Bold
figures miss their row and stand in signoff/pending with the reason.

## Linear model

model/cbpf_model.py is a small-signal model of the three I/Q integrator
pairs (biquad nodes 1 and 2, pole node 3). Every Gm is its size times the
unit Gm of the trim code, with the unit's excess phase, and every OTA adds
its output conductance and its input, output and reverse capacitance to
the nodes it touches. Each node also carries its MIM, its wiring, the load
of its switch cell and, at the outputs, the bench load. Test mode opens the
Gf inputs and leaves the Gf outputs on their nodes. model/netlist.py reads
the sizes, the sign of every connection and every capacitor from the
netlists that the benches simulate (benches/dut.inc with the cells it
includes, and the pole wiring that the sign-off header includes), so a
slip in a netlist moves the model with the filter.

The model bench (benches/model.py) reads the unit OTA on the real bias at
all 16 codes at the corner, and at vtrim and ttrim at the trial codes of the
model's own search, in one ngspice run. The MIM sizes, a wiring capacitor
and the switch cells are read in the same run at each set of conditions.
The bench then runs benches/ac.sp with the model's code held and prints
irr_error_db, the size of the difference in image rejection, so that a
model 2 dB above or below the transistors fails model_agreement. The own
row model_ripple holds the model's ripple to 1.5 dB. The planted fault
cbiquad_c2_half draws one half of the I-path C2 at half its area and fails
that row at every corner (3.36 dB at tt), while the model still follows the
transistors within 0.03 dB.

The figures below come from `signoff sim signoff/cbpf.toml model --corner C
--samples 0 -j 1` runs of commit 1c51766 (24 December 2026) on the
schematic with the drawn pole wiring, two corners at a time. The
transistors' figures are those of benches/ac.sp at the model's code in the
same run, and the CPU column is the user and system time of the whole run.

| Corner | Code | Image rejection, model / transistors | irr_error_db | fc, model / transistors | Ripple, model / transistors | CPU |
|---|---|---|---|---|---|---|
| tt | 1000 | 34.480 / 34.471 dB | 0.009 dB | 1.0241 / 1.0232 MHz | 0.963 / 0.916 dB | 50 s |
| ss_cold | 1101 | 34.280 / 34.282 dB | 0.002 dB | 1.0167 / 1.0163 MHz | 1.021 / 0.922 dB | 71 s |
| ss_hot | 1101 | 34.177 / 34.157 dB | 0.020 dB | 1.0184 / 1.0181 MHz | 1.050 / 0.963 dB | 64 s |
| ff_cold | 0010 | 34.753 / 34.729 dB | 0.024 dB | 1.0244 / 1.0227 MHz | 1.232 / 1.259 dB | 71 s |
| ff_hot | 0010 | 34.814 / 34.782 dB | 0.033 dB | 1.0164 / 1.0156 MHz | 1.148 / 1.186 dB | 57 s |

The model's sweeps over every code, over passive corners away from the
centre and over a Monte Carlo of 10,000 samples at ss_cold and ss_hot are
in doc/sweeps.rst (`make sweeps`, outside CI).

## Wiring of the pole section

The pole section is drawn (below), so its wiring is known. `tools/wireloads.py`
reads the extraction that `signoff extract signoff/cpole.toml cpole` writes
and copies every wiring capacitor onto the nets of the schematic, inner nets
of the OTA and switch cells included (1025 capacitors, 9.48 pF, with the
few on metal that touches no device left out). They form the
subcircuit cpole_wires in cells/cpole_wires.sp, which cpole instantiates and
signoff/cbpf.toml includes. The LVS netlist of signoff/cpole.toml takes the
empty copy in cells/cpole_wires_lvs.sp, and that configuration simulates the
extraction itself, so each configuration counts the wiring once. Both files
are written by the tool and committed with it, and must be written again
after every change of the layout:

    make layout && signoff extract signoff/cpole.toml cpole
    python3 tools/wireloads.py build/extracted/cpole.spice --source "..." --write

With the wiring, the schematic lands on the same code as the extraction at
every corner, with fc within 0.3 %, image rejection within 0.07 dB and ripple
within 0.09 dB (CI run of d6af4a0, doc/datasheet.rst section 4). The wiring adds about 2 % to each pole node
and loads the Gf3 inputs. At ss the code stays and the ripple rises; at ff
the trim moves one code up and fc rises by 2.5 %. C3 is therefore 1 % smaller
than before the section was drawn. The rest of the difference comes from the
drawn devices: the extraction without its wiring capacitors gives 0.95 dB of
ripple at ss_cold against 0.875 dB on the schematic without wiring.

## Simulation time

Each bench run is a single-threaded ngspice run. The CPU of one run below is
the span of its run folder's files in the clean CI run of commit 1be1ab9 (24
December 2026), with up to eight runs side by side on 8 cores. The trim
routine that the ac, hd3, noise and idd benches share starts at power-up at
the trim conditions, reads each trial code 8 us after the code step, and
reaches the corner by a power-up there with the code held, so no operating
point needs ngspice's transient fallback. The two configurations run side by
side in `make test` (signoff/cbpf.toml on 6 cores, signoff/cpole.toml on 2).

| Bench | One run | Runs in CI | CPU in CI |
|---|---|---|---|
| ac | 56 to 102 s | 5 corners, 60 Monte Carlo samples, 5 under the planted circuit fault | 87 min |
| hd3 | 111 to 129 s | 5 | 10 min |
| noise | 53 to 69 s | 5 | 5 min |
| idd | 65 s | 1 | 1 min |
| stability | 67 to 84 s | 5 | 6 min |
| startup | 75 to 97 s | 5 | 7 min |
| top (2.5 MHz analog clock of trim_fsm) | 392 to 422 s | 5 | 34 min |
| ota, modecap | 4 to 14 s | 5 each | 1 min |
| model (16-code OTA run and ac at the model's code) | 55 to 95 s | 5, and 5 under its planted fault | 13 min |
| flow (trim_fsm, two threads) | 66 s | 1 | 1 min |
| logic (trim_fsm in Icarus) | 1 s | 1, and 1 under the planted fault | under 1 min |
| cpole ac, extracted | 249 to 369 s | 5 | 26 min |
| layout, drc, lvs, pex, open-via fault, pytest | | | 3 min |

The budget of the whole of `.ci/run` is 180 CPU-minutes and 30 minutes on 8
cores, and the whole run is over it. The last clean run, `time bash .ci/run`
in a fresh clone of commit 4ca04e7 with an empty HOME (24 December 2026),
took 1814 s of `make test` and 30 min 16 s in all on 8 cores, with 192.0
CPU-minutes of user time and 3.9 of system time, 195.9 in all. It ended in
SIGNOFF OPEN for signoff/cbpf.toml, with every failure on the pending list,
and SIGNOFF PASS for signoff/cpole.toml, and no operating point came from
ngspice's transient fallback. Its circuits and benches are those of 1be1ab9
and 231c5a5, whose clean runs took 192.5 and 177.4 CPU-minutes, so the run
lies near the budget and moves with the machine by about 10 %. The table
gives the per-run figures of 1be1ab9. The model bench with its fault takes
about 13 CPU-minutes of it. A cut of the power-up transients of the trim
routine was tried and failed (doc/failures.rst, CPU of the whole run).

## Layout of the pole section

layout/cpole.py draws the real-pole section cpole with gdstk. Every
transistor, rppd and MIM, and the TopMetal via stacks, are the kit's KLayout
PCells. `make layout` writes build/gds/cpole.gds, and `make layout-png`
redraws doc/cpole_layout.png with tools/layout_png.py. The section is signed
off by signoff/cpole.toml, which runs the ac bench with cpole from its
extraction and every other block from its schematic. `make test` runs it
beside signoff/cbpf.toml.

![cpole layout](doc/cpole_layout.png)

The OTA row holds xgf3qi, xsw3q, xgm5i, xgm5q, xgm6q, xgm6i, xsw3i and xgf3iq
from left to right, each in a substrate ring of its own. The right half is
the left half mirrored, so the I and Q Gm cells stand in ABBA order and the
switch and Gf3 cells of the two directions sit at matching ends. The drawn
cells are cpole_ota17, cpole_ota49 and cpole_gfsw. Their device sizes stand in
one table at the top of the script, and their geometry follows from n.

Inside a cell every net has one Metal3 trunk in a central spine, and the
devices sit in guard rings either side of it. Each source, drain and gate
reaches its trunk on a Metal2 bus of its own level, so the two halves never
share a bus. The input devices and their stacked upper devices form a
cross-coupled quad of four wells, with the degeneration rppd and the lead MIM
at its centre. Every drawn row ends in a dummy gate at each side, tied to its
ring. The port trunks rise to the Metal4 tracks above the row, and each Gf3
input pair joins its switch cell on Metal4 just above the row. Each half of
C3 is 8 units of 27.93 um. The I and Q units alternate in two rows, the
second row is the first turned about the array centre, and a dummy unit on
vss ends each row. The section covers 0.260 mm2, and its extraction holds
2664 MOS devices, one for each drawn finger with the dummies, 46 MIM and
1119 wiring capacitors.

A device is drawn as equal parts with fingers on the 5 nm grid, so its drawn
width can differ from the schematic's by up to 0.15 % (each sink of
cpole_ota17 has 18 fingers of 1.135 um for 20.4 um). LVS compares within 1 %
after parallel devices are merged, so the schematic needs no change.

In signoff/cpole.toml, drc and lvs pass, and the planted fault
cpole_open_via (one missing via on a Gf3 output) is caught by lvs. The
extracted figures of the ac bench are in the Results table.

## Digital flow of trim_fsm

`flow/flow.py` runs the kit's stock OpenROAD-flow-scripts flow ($FLOW_HOME,
platform ihp-sg13g2) on the module trim_fsm, with a 25 ns clock (40 MHz) on
clk, settings in flow/config.mk and constraints in flow/constraint.sdc. The
constraints carry 5 % early and late derates and port budgets of 5 ns (max)
and 0 ns (min) from the mean clock arrival at the registers (signoff's
sdc.tcl). Timing is repaired and reported at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners, and each slack is the worst over every
path group of the routed block with its extracted wiring, reset recovery and
removal included. drc_violations counts the detailed router's markers, since
the block's GDS is not yet run through the kit's decks. The core of 80.16 x
79.38 um is 34 % filled by 23 flip-flops, 64 logic cells, 36 buffers from
timing repair and 6 clock tree cells. A run writes only under build/flow, or
under $SIGNOFF_DIR in the bench flow, which runs the whole flow each time.

The figures below come from `signoff sim signoff/cbpf.toml flow --corner tt
--samples 0 -j 1` (24 December 2026), which took 74 s of CPU on two threads.

| Figure | Value | Row (limit) |
|---|---|---|
| drc_violations | 0 | logic_routing (max 0) |
| setup_slack_slow_ns | 18.029 ns | logic_setup_slow (min 0) |
| hold_slack_slow_ns | 0.312 ns | logic_hold_slow (min 0) |
| setup_slack_fast_ns | 19.087 ns | logic_setup_fast (min 0) |
| hold_slack_fast_ns | 0.099 ns | logic_hold_fast (min 0) |

## Logic bench of trim_fsm

`benches/logic.py` runs trim_fsm in Icarus against the ideal test-mode
prototype of model/prototype.py. The prototype is the 0.6 MHz third-order
Chebyshev lowpass of ripple factor 0.4, built as a biquad (f0 0.6245 MHz,
Q 1.803) and a real pole (0.3463 MHz), with unity DC gain and its -3 dB
point at 0.6838 MHz. Every Gm scaled by a factor s moves its response to
H0(f/s). The tester's flag is 1 when the gain at 0.684 MHz is above 0.757 of
the DC gain, which the prototype reaches when it is 2.57 % fast.

For 64 process scales from 0.65 to 1.60 in equal ratios, the script computes
the flag at every code from the gain at s = scale x 1.045^(code - 8) and
writes the table into its run folder. Only parts from 0.721 to 1.459 have a
code just under the threshold, and 8 rows lie below that range and 7 above.
The testbench benches/logic_tb.sv plays the tester from the table. A search
must end on the best code, the largest code whose flag is 0, with range_error
set at 0000 and 1111 only. Every asynchronous input moves 1 to 23 ns after a
clock edge, at a phase that changes from search to search, and strobe is held
high for 3 to 5 clocks.

The cases and their checks are listed below.

| Case | Stimulus | Checks | Failures |
|---|---|---|---|
| reset_state | reset, then normal mode at code 1000 | 1 | 0 |
| sweep | a search at every scale, flag settled 5 to 7 clocks before strobe | 448 | 0 |
| flag_at_strobe_edge | every scale, wrong flag until strobe rises | 448 | 0 |
| late_flag | every scale, wrong flag until 3 clocks before strobe | 448 | 0 |
| strobe_glitch | 10 ns strobe pulses at 25 phases of the clock before each decision, with the wrong flag | 104 | 0 |
| reset_in_search | reset after 0 to 3 decisions, between strobes and with strobe high, then a whole search | 80 | 0 |
| load_in_search | load during a search (ignored), then load in normal mode | 6 | 0 |
| range_low, range_high | fastest and slowest scale, ending at 0000 and 1111 with range_error | 8, 8 | 0 |

The reset test benches/logic_reset_tb.sv powers up with floating inputs,
resets, runs a search, cuts a second one by reset and loads a code. It
samples the eight output bits at every falling clock edge and 1 ns after each
reset assertion, 194 samples in all, and counts every bit that is X or Z.
The script prints failures and unknown_outputs. A missing tool, a compile
error, a failed or timed-out run and a log line it cannot read give no figure
and a non-zero exit.

`signoff sim signoff/cbpf.toml logic --corner tt --samples 0 -j 1` (24
December 2026) gave failures = 0 in 1551 checks and unknown_outputs = 0, so
logic_bench and logic_reset are met. The bench took 0.8 s of CPU, 0.2 s of it
in Icarus. The planted fault trim_fsm_early_strobe takes the strobe edge from
the first flop of its synchroniser. The same bench on a patched copy gave
194 failures: 107 in flag_at_strobe_edge, where each decision reads the flag
from before strobe rose, and 87 in strobe_glitch. Note that the bench does
not simulate metastability of the synchronisers.

## Commands

    make sim         # the whole circuit at typical, one bench per process, prints the figures
    make layout      # the pole section's GDS, build/gds/cpole.gds
    make flow        # digital flow of trim_fsm into build/flow, prints drc_violations and the four slacks
    make logic       # logic bench and reset test of trim_fsm into build/logic, prints failures and unknown_outputs
    make layout-png  # doc/cpole_layout.png from that GDS
    make test        # what CI runs: build of trim_fsm and layout, pytest, both signoff runs, the pending list
    make crossings   # shortest bench of each block at the crossed corners, writes doc/crossings.rst (not in CI)
    make sweeps      # model over every code, off-centre passive corners and mismatch, writes doc/sweeps.rst (not in CI)
    make plots       # datasheet plots into doc/, from ac runs at the five corners and the sweeps (not in CI)

Required tools: ngspice with d_cosim (ivlng.so), Icarus Verilog, KLayout,
Python 3 with pytest, numpy, matplotlib and gdstk, the ihp-sg13g2 kit under $PDK_ROOT,
OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys, and
`signoff`, the project's
sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed
off; SIGNOFF OPEN means every failure is on the pending list.

## Layout of the sources

cells/ one subcircuit per block, benches/ plain ngspice decks and the
command benches, model/ the ideal prototype, the linear model and its netlist
reader, rtl/ trim_fsm, flow/ its digital flow,
layout/ the pole section's layout script, tools/gmid.py the gm/ID tables
(`make gmid`, build output), tools/layout_png.py the layout picture,
tools/wireloads.py the wiring of the pole section, tools/gm_drift.py the Gm
drift table, tools/crossings.py the crossings, tools/sweeps.py the model
sweeps, tools/plots.py and tools/datasheet_table.py the datasheet's plots
and corner table, signoff/ the locked limits, the two sign-off
configurations and that of the crossings, tests/ pytest and test cases, doc/
the datasheet, the design review table, the failure notes, the corner
crossings, the model sweeps and the plots.
