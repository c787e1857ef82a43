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

## Results (schematic, servo bias)

Every figure below is from the schematic netlists, from
`signoff sim signoff/cbpf.toml BENCH --corner C --samples 0` runs of the
circuit with the Gm-servo bias and the stacked OTA on 23 December 2026 (the
ac figures at commit 8 pF hold capacitor and later, which share the cells of
the final commit). The corners are named in the order
tt / ss_cold / ss_hot / ff_cold / ff_hot.

| Row | Figure | Run |
|---|---|---|
| function_typical (min 30 dB) | see the CI run below | top bench |
| function (min 30 dB) | 33.6 dB at ss_hot (code 1110), 35.7 at ff_cold and 35.6 at ff_hot (code 0001); tt and ss_cold in the CI run | top bench |
| image_rejection (min 30 dB) | 34.4 / 34.4 / 34.1 / 34.9 / 35.0 dB | ac bench |
| centre_frequency (0.95 to 1.05 MHz) | 1.023 / 1.010 / 1.014 / 1.008 / 0.999 MHz | ac bench |
| passband_ripple (max 1.5 dB) | 0.98 / 0.88 / 1.00 / 1.32 / 1.24 dB | ac bench |
| trim code | 1000 / 1101 / 1101 / 0010 / 0010 | ac bench |
| hd3 (max -40 dBc, stretch -50) | -60.8 / -66.9 / -72.4 / -49.6 / -57.3 dBc | hd3 bench |
| input_noise (max 150 uVrms) | 81 / 73 / 92 / 69 / 86 uVrms | noise bench |
| supply_current (max 900 uA) | 735 uA | idd bench |
| cmfb_stability (min 45 deg) | **0 / no value / 27.9 / 47.1 / 41.8 deg**, worst at code 1111 (CI run) | stability bench, loop breaks |
| buffer_stability (min 45 deg) | 65.3 / **no value** / 67.0 / 63.7 / 62.5 deg (CI run) | stability bench, loop breaks |
| bias_startup (max 20 us) | 13.5 / 18.9 / 15.1 / 14.3 / 11.7 us | startup bench |
| ota_gain (own row, min 46 dB) | 51.8 / 53.0 / 49.6 / 53.4 / 49.4 dB | ota bench |
| mode_capacitance (own row, max 0.25 %) | 0.013 / 0.015 / 0.018 / 0.007 / 0.007 % | modecap bench |

Bold figures miss their limit and are listed in signoff/pending. At ss_cold
the stability bench stops before its loops: in the CI run its step to code
1111 stopped on a time step, and in an earlier run the operating point at
code 1000 fell to a dead state.
The hd3 figure at ss_hot comes from the same circuit with a 3 pF hold
capacitor in the servo, which sets only its settling. Monte Carlo
(image_rejection_mc) is run by CI only. A trial of 4 samples at ss_cold
converged in every sample, all at code 1101, with 33.97 to 34.30 dB.

The unit OTA's Gm on the real bias, trimmed at 27 C and 1.2 V, moves by the
percentages below over temperature and supply (tools/gm_drift.py, schematic,
size-10 OTA at 1 MHz). The codes where each process trims (0010, 1000 and
1101) lie between the rows shown.

| Process, code | -40 C, 1.08 / 1.2 / 1.32 V | 27 C, 1.08 / 1.32 V | 85 C, 1.08 / 1.2 / 1.32 V |
|---|---|---|---|
| tt 0000 | +0.50 / +0.57 / +0.64 | -0.01 / +0.02 | -0.64 / -0.65 / -0.64 |
| tt 1000 | +0.41 / +0.32 / +0.25 | +0.10 / -0.08 | -0.47 / -0.58 / -0.67 |
| tt 1111 | -0.25 / -0.13 / -0.04 | -0.09 / +0.07 | -0.65 / -0.52 / -0.47 |
| ss 0000 | +0.61 / +0.68 / +0.75 | +0.00 / +0.01 | -0.74 / -0.78 / -0.80 |
| ss 1000 | +0.29 / +0.20 / +0.13 | +0.11 / -0.09 | -0.39 / -0.51 / -0.61 |
| ss 1111 | -0.79 / -0.64 / -0.53 | -0.11 / +0.09 | -0.31 / -0.08 / +0.00 |
| ff 0000 | +0.39 / +0.46 / +0.56 | -0.03 / +0.06 | -0.41 / -0.35 / -0.22 |
| ff 1000 | +0.53 / +0.43 / +0.37 | +0.10 / -0.07 | -0.53 / -0.63 / -0.71 |
| ff 1111 | +0.36 / +0.47 / +0.52 | -0.08 / +0.03 | -1.23 / -1.17 / -1.18 |

## Simulation time

The trim routine starts at power-up with a supply ramp, reaches each trial
code and the corner by short transients that start from solved states, and
reloads the deck with nodesets from the settled state, so no later operating
point needs ngspice's transient fallback. One run of each bench took the CPU
time below (one ngspice thread, three to eight runs side by side, 23
December 2026). The two configurations run side by side in `make test`
(signoff/cbpf.toml on 6 cores, signoff/cpole.toml on 2).

| Bench | One run | Runs in CI | Budget |
|---|---|---|---|
| ac | 86 to 90 s | 5 corners, 60 Monte Carlo samples, 5 under the planted fault | 110 s each |
| hd3 | 150 to 180 s | 5 | 200 s each |
| noise | 65 to 90 s | 5 | 110 s each |
| idd | 90 s | 1 | 110 s |
| stability | 103 to 127 s, 290 s at ff_hot | 5 | 300 s each |
| startup | 130 s | 5 | 150 s each |
| top | 1170 to 1180 s | 5 | 1300 s each |
| ota, modecap | 3 to 5 s | 5 each | 10 s each |
| cpole ac, extracted | 370 to 980 s | 5 | 1000 s each |

The budgets add up to about 21,000 CPU seconds, or 44 minutes on 8 cores,
which is over the 30 minutes that CI must keep to. The extracted pole runs
and the longer top transients added most of it, and the budget is open in
the design review (F6).

The whole of `.ci/run` on a clean clone of commit 10a90d9 with an empty HOME
took 3321 s of `make test` on 8 cores (23 December 2026). A second clean run
on commit 4a35e6e, after the modecap bench reached its state by a supply ramp,
took 2898 s. Both ended in SIGNOFF OPEN for signoff/cbpf.toml, with every
failure on the pending list, and SIGNOFF PASS for signoff/cpole.toml. 59 of
the 60 Monte Carlo samples gave figures. In the second run no bench took an
operating point from ngspice's transient fallback.

## Layout of the pole section

layout/cpole.py draws the real-pole section cpole with gdstk. Every
transistor, rppd and MIM, and the TopMetal via stacks, are the kit's KLayout
PCells. `make layout` writes build/gds/cpole.gds, and `make layout-png`
redraws doc/cpole_layout.png with tools/layout_png.py. The section is signed
off by signoff/cpole.toml, which runs the ac bench with cpole from its
extraction and every other block from its schematic. `make test` runs it
after signoff/cbpf.toml.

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
C3 is 8 units of 28.075 um. The I and Q units alternate in two rows, the
second row is the first turned about the array centre, and a dummy unit on
vss ends each row.

A device is drawn as equal parts with fingers on the 5 nm grid, so its drawn
width can differ from the schematic's by up to 0.15 % (each sink of
cpole_ota17 has 18 fingers of 1.135 um for 20.4 um). LVS compares within 1 %
after parallel devices are merged, so the schematic needs no change.

The results of one `signoff run signoff/cpole.toml -j 2` are given below.

| Check | Result |
|---|---|
| drc (kit KLayout deck) | no violation |
| lvs | match |
| pex | 8943 fF of wiring, of which 736 fF on iop, 763 on ion, 764 on qop and 744 on qon |
| faults | cpole_open_via caught by lvs (92 nets in the layout, 91 in the schematic) |
| image_rejection_extracted | 34.31 dB at the worst corner (ss_hot), at least 30 |

The ac bench gives the figures below with cpole extracted. Each corner is one
single-threaded ngspice run, which kept one core busy, and its time is the
length of that run.

| Corner | Code | irr (dB) | fc (MHz) | Ripple (dB) | Run time (s) |
|---|---|---|---|---|---|
| tt | 8 | 34.74 | 0.996 | 1.12 | 384 |
| ss_cold | 13 | 34.54 | 0.993 | 1.57 | 978 |
| ss_hot | 13 | 34.31 | 0.997 | 1.52 | 718 |
| ff_cold | 3 | 35.14 | 0.989 | 1.14 | 441 |
| ff_hot | 3 | 35.17 | 0.982 | 1.43 | 370 |

With the schematic pole (`signoff sim signoff/cbpf.toml ac --corner C
--samples 0 -j 1`) the same bench gives the figures below. Its times are the
CPU time of each command.

| Corner | Code | irr (dB) | fc (MHz) | Ripple (dB) | CPU time (s) |
|---|---|---|---|---|---|
| tt | 8 | 34.67 | 1.005 | 0.84 | 128 |
| ss_cold | 13 | 34.45 | 1.005 | 0.88 | 141 |
| ss_hot | 13 | 34.21 | 1.009 | 0.96 | 147 |
| ff_cold | 3 | 35.09 | 0.997 | 1.25 | 139 |
| ff_hot | 3 | 35.13 | 0.991 | 1.27 | 131 |

Every corner trims to the same code in both. The extracted wiring raises
image rejection by 0.1 dB at most and lowers fc by 0.8 to 1.2 %. It raises
the ripple by 0.7 dB at ss_cold and 0.6 dB at ss_hot, and lowers it by
0.1 dB at ff_cold. signoff/cpole.toml judges image rejection only. Note
that the extracted ripple at ss_cold and ss_hot is above the 1.5 dB of
passband_ripple, which signoff/cbpf.toml judges on the schematic pole. At
ss_cold the last operating point of the trim routine needed ngspice's
transient fallback, and signoff notes it. The check after it found a running
state.

## Commands

    make sim         # the whole circuit at typical, one bench per process, prints the figures
    make layout      # the pole section's GDS, build/gds/cpole.gds
    make layout-png  # doc/cpole_layout.png from that GDS
    make test        # what CI runs: build of trim_fsm and layout, pytest, both signoff runs, the pending list

Required tools: ngspice with d_cosim (ivlng.so), Icarus Verilog, KLayout,
Python 3 with pytest and gdstk, the ihp-sg13g2 kit under $PDK_ROOT, and
`signoff`, the project's
sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed
off; SIGNOFF OPEN means every failure is on the pending list.

## Layout of the sources

cells/ one subcircuit per block, benches/ plain ngspice decks, rtl/ trim_fsm,
layout/ the pole section's layout script, tools/gmid.py the gm/ID tables
(`make gmid`, build output), tools/layout_png.py the layout picture, signoff/
the locked limits and the two configurations, tests/ pytest and test cases,
doc/ the design review table, the failure notes and the layout picture.
