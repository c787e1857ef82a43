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

Every figure below is from the clean CI run named under Simulation time
(23 December 2026): signoff/cbpf.toml on the schematic, which carries the
drawn wiring of the pole section (cells/cpole_wires.sp, below), and
signoff/cpole.toml with the pole section extracted. The same figures came
from `signoff sim CONFIG BENCH --corner C --samples 0` runs of those sources.
The corners are named in the order tt / ss_cold / ss_hot / ff_cold / ff_hot.

| Row | Schematic | Extracted pole section | Bench |
|---|---|---|---|
| image_rejection (min 30 dB, stretch 33) | 34.49 / 34.46 / 34.23 / 34.52 / 34.60 dB | 34.45 / 34.44 / 34.21 / 34.46 / 34.55 dB | ac |
| centre_frequency (0.95 to 1.05 MHz) | 1.015 / 1.003 / 1.007 / 1.035 / 1.025 MHz | 1.016 / 1.001 / 1.005 / 1.036 / 1.026 MHz | ac |
| passband_ripple (max 1.5 dB, stretch 1.2 extracted) | 0.90 / 1.06 / 1.10 / 1.26 / 1.17 dB | 0.88 / 1.24 / 1.22 / 1.33 / 1.22 dB | ac |
| trim code | 1000 / 1101 / 1101 / 0011 / 0011 | the same | ac |
| function (min 30 dB) | 34.63 / 34.64 / 34.30 / 34.90 / 34.77 dB, codes as ac | | top |
| hd3 (max -40 dBc, stretch -50) | -61.1 / -68.6 / -71.6 / -50.1 / -57.9 dBc | | hd3 |
| input_noise (max 150 uVrms) | 81 / 73 / 92 / 69 / 85 uVrms | | noise |
| supply_current (max 900 uA) | 744 uA | | idd |
| cmfb_stability (min 45 deg) | **13.9 / no value / 28.7 / no value / 43.8 deg** | | stability |
| buffer_stability (min 45 deg) | 65.3 / **no value** / 67.0 / **no value** / 62.5 deg | | stability |
| bias_startup (max 20 us) | 11.8 / 17.6 / 13.8 / 10.5 / 8.3 us | | startup |
| ota_gain (own row, min 46 dB) | 51.8 / 53.0 / 49.6 / 53.4 / 49.4 dB | | ota |
| mode_capacitance (own row, max 0.25 %) | 0.057 / 0.062 / 0.065 / 0.072 / 0.062 % | | modecap |

Bold figures miss their limit and are listed in signoff/pending. The
stability bench misses at code 1111, where the OTA tails leave saturation,
and gives no figure at ss_cold and ff_cold, where the AC run at code 1000
does not find the operating point just checked. In the 60 Monte Carlo runs
of the CI run (30 at ss_cold, 30 at ss_hot) 59 gave figures: image rejection
from 32.99 to 34.62 dB, fc from 0.964 to 1.039 MHz and ripple from 0.88 to
2.35 dB, which no row judges yet. In ss_cold sample 29 the common mode of the
biquad output cycles between 0.02 and 0.45 V after power-up at the corner,
so image_rejection_mc stays open. The extracted figures are judged by the own
rows of signoff/cpole.toml (passband_ripple_extracted,
centre_frequency_extracted and the stretch row at 1.2 dB, which ff_cold
misses with 1.33 dB).

The unit OTA's Gm on the real bias, trimmed at 27 C and 1.2 V, moves by the
percentages below over temperature and supply (`tools/gm_drift.py`,
schematic, size-10 OTA at 1 MHz, same day). The codes where each process
trims (0011, 1000 and 1101) lie between the rows shown.

| Process, code | -40 C, 1.08 / 1.2 / 1.32 V | 27 C, 1.08 / 1.32 V | 85 C, 1.08 / 1.2 / 1.32 V |
|---|---|---|---|
| tt 0000 | +0.51 / +0.58 / +0.65 | -0.00 / +0.01 | -0.64 / -0.65 / -0.64 |
| tt 1000 | +0.42 / +0.32 / +0.25 | +0.11 / -0.08 | -0.47 / -0.58 / -0.67 |
| tt 1111 | -0.24 / -0.13 / -0.04 | -0.09 / +0.07 | -0.65 / -0.53 / -0.47 |
| ss 0000 | +0.63 / +0.69 / +0.75 | +0.01 / +0.00 | -0.75 / -0.78 / -0.81 |
| ss 1000 | +0.30 / +0.21 / +0.13 | +0.11 / -0.09 | -0.39 / -0.51 / -0.61 |
| ss 1111 | -0.48 / -0.64 / -0.53 | -0.11 / +0.08 | -0.30 / -0.08 / -0.01 |
| ff 0000 | +0.40 / +0.47 / +0.57 | -0.03 / +0.06 | -0.42 / -0.35 / -0.22 |
| ff 1000 | +0.53 / +0.44 / +0.37 | +0.10 / -0.07 | -0.53 / -0.63 / -0.71 |
| ff 1111 | +0.37 / +0.47 / +0.52 | -0.08 / +0.03 | -1.24 / -1.17 / -1.19 |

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
of the OTA and switch cells included (1023 capacitors, 9.24 pF, of which
41.6 fF sit on metal that touches no device and are left out). They form the
subcircuit cpole_wires in cells/cpole_wires.sp, which cpole instantiates and
signoff/cbpf.toml includes. The LVS netlist of signoff/cpole.toml takes the
empty copy in cells/cpole_wires_lvs.sp, and that configuration simulates the
extraction itself, so each configuration counts the wiring once. Both files
are written by the tool and committed with it, and must be written again
after every change of the layout:

    make layout && signoff extract signoff/cpole.toml cpole
    python3 tools/wireloads.py build/extracted/cpole.spice --source "..." --write

With the wiring, the schematic lands on the same code as the extraction at
every corner, with fc within 0.2 %, image rejection within 0.06 dB and ripple
within 0.18 dB (the table above). The wiring adds about 2 % to each pole node
and loads the Gf3 inputs. At ss the code stays and the ripple rises; at ff
the trim moves one code up and fc rises by 2.5 %. C3 is therefore 1 % smaller
than before the section was drawn. The rest of the difference comes from the
drawn devices: the extraction without its wiring capacitors gives 0.95 dB of
ripple at ss_cold against 0.875 dB on the schematic without wiring.

## Simulation time

One run of each bench took the CPU time below, each a single-threaded
ngspice run with seven others running beside it on 8 cores (`signoff sim`
runs of 23 December 2026). The trim routine that the ac, hd3, noise and idd
benches share starts at power-up at the trim conditions, reads each trial
code 8 us after the code step, and reaches the corner by a power-up there
with the code held, so no operating point needs ngspice's transient
fallback. The two configurations run side by side in `make test`
(signoff/cbpf.toml on 6 cores, signoff/cpole.toml on 2).

| Bench | One run | Runs in CI | CPU in CI |
|---|---|---|---|
| ac | 54 to 57 s | 5 corners, 60 Monte Carlo samples, 5 under the planted fault | 67 min |
| hd3 | 87 to 96 s | 5 | 8 min |
| noise | 49 to 54 s | 5 | 4 min |
| idd | 56 s | 1 | 1 min |
| stability | 65 to 144 s | 5 | 8 min |
| startup | 48 to 65 s | 5 | 5 min |
| top | 210 to 230 s | 5 | 18 min |
| ota, modecap | 3 to 11 s | 5 each | 1 min |
| model | 50 to 71 s | 5, 5 under its planted fault | 11 min |
| flow (trim_fsm, two threads) | 67 to 74 s | 1 | 1 min |
| cpole ac, extracted | 190 to 210 s | 5 | 17 min |
| layout, drc, lvs, pex, open-via fault, pytest | | | 3 min |

These add up to about 144 CPU-minutes. The budget of the whole of `.ci/run`
is 180 CPU-minutes and 30 minutes on 8 cores. Of the 20 CPU-minutes kept for
the model bench and the logic flow, the flow takes about one (its row is from
a `signoff sim` run of 24 December 2026) and the model bench about 11 (the
runs of the Linear model section and five under its planted fault).

The whole of `.ci/run` on a clean clone of commit 2385ee7 with an empty HOME
took 1352 s of `make test` and 22 min 33 s in all on 8 cores, with 147.7
CPU-minutes of user time and 2.8 of system time (`time bash .ci/run`, 23
December 2026). It ended in SIGNOFF OPEN for signoff/cbpf.toml, with every
failure on the pending list, and SIGNOFF PASS for signoff/cpole.toml. No
operating point came from ngspice's transient fallback. The run before the
changes of this section took 301 CPU-minutes.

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
vss ends each row. The section covers 0.257 mm2, and its extraction holds
2628 MOS devices, one for each drawn finger (568 of them dummies), 46 MIM and
1133 wiring capacitors.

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

## Commands

    make sim         # the whole circuit at typical, one bench per process, prints the figures
    make layout      # the pole section's GDS, build/gds/cpole.gds
    make flow        # digital flow of trim_fsm into build/flow, prints drc_violations and the four slacks
    make layout-png  # doc/cpole_layout.png from that GDS
    make test        # what CI runs: build of trim_fsm and layout, pytest, both signoff runs, the pending list
    make crossings   # shortest bench of each block at the crossed corners, writes doc/crossings.rst (not in CI)
    make sweeps      # model over every code, off-centre passive corners and mismatch, writes doc/sweeps.rst (not in CI)

Required tools: ngspice with d_cosim (ivlng.so), Icarus Verilog, KLayout,
Python 3 with pytest and gdstk, the ihp-sg13g2 kit under $PDK_ROOT,
OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys, and
`signoff`, the project's
sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed
off; SIGNOFF OPEN means every failure is on the pending list.

## Layout of the sources

cells/ one subcircuit per block, benches/ plain ngspice decks and the
command benches, model/ the linear model and its netlist reader, rtl/
trim_fsm, flow/ its digital flow,
layout/ the pole section's layout script, tools/gmid.py the gm/ID tables
(`make gmid`, build output), tools/layout_png.py the layout picture,
tools/wireloads.py the wiring of the pole section, tools/gm_drift.py the Gm
drift table, tools/sweeps.py the model sweeps, signoff/
the locked limits, the two sign-off configurations and that of the crossings, tests/ pytest and test cases,
doc/ the design review table, the failure notes, the corner crossings, the
model sweeps and the layout picture.
