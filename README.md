# cbpf: complex bandpass channel filter

cbpf is the channel filter of a Bluetooth low-IF receiver on IHP SG13G2: a
third-order OTA-C complex bandpass filter centred at +1.0 MHz, built from one
complex biquad and one complex real pole, with a constant-gm bias and 4-bit
trim, cross-coupling switches, a test mux and buffer, and a SystemVerilog trim
state machine (trim_fsm).

## Block diagram

```
 inip/inin --+--> [cbiquad: Gm1..Gm4, C1, C2] --> [cpole: Gm5, Gm6, C3] --> outip/outin
             |        ^  Gf1, Gf2  |                   ^  Gf3  |
             |        |  (gfsw)    v                   |(gfsw) v
 inqp/inqn --+--> [cbiquad Q path] ------------> [cpole Q path] ----------> outqp/outqn

 [bias: constant-gm, start-up, 4-bit DAC, vcm replica] --> pb nb vcn vcm (every OTA)
 [trim_fsm] --> test, trim[3:0] --> bias DAC, gfsw (cross-coupling), amux, tbuf
 [amux] --> [tbuf] --> atest (test mode only, Hi-Z in normal mode)
```

## Results (schematic, first cut)

Every figure below is from the schematic netlists, from
`signoff sim signoff/cbpf.toml BENCH --corner C --samples 0` runs of
commit 00af7ef on 23 December 2026. The corners are named in the order
tt / ss_cold / ss_hot / ff_cold / ff_hot.

| Row | Figure | Corner | Run |
|---|---|---|---|
| function_typical (top.irr_db, min 30 dB) | 33.8 dB, code 1001 | tt | top bench |
| function (top.irr_db, min 30 dB) | 33.8 / 33.8 / 33.9 / 33.8 / 34.6 dB, codes 1001 / 1111 / 1111 / 0001 / 0001 | all five | top bench |
| image_rejection (min 30 dB) | 34.1 / 34.1 / 34.3 / 33.3 / 34.4 dB | all five | ac bench |
| centre_frequency (0.95 to 1.05 MHz) | 1.022 / 1.018 / 0.984 / **1.092** / 1.002 MHz | all five | ac bench |
| passband_ripple (max 1.5 dB) | 1.29 / 1.23 / **1.99** / **1.82** / 1.20 dB | all five | ac bench |
| trim code | 1000 / 1110 / 1110 / 0001 / 0001 | all five | ac bench |
| hd3 (max -40 dBc, stretch -50) | -59.3 / -60.8 / -70.2 / -48.1 / -56.4 dBc | all five | hd3 bench |
| input_noise (max 150 uVrms) | 82 / 75 / 95 / 69 / 88 uVrms | all five | noise bench |
| supply_current (max 900 uA) | 612 uA | tt | idd bench |
| cmfb_stability (min 45 deg) | **14.3 / 27.6 / 26.6 / 0 / -3.8 deg**, worst node and code: bi/bq 1111, i1/q1 1111 at ff_hot; at ff_cold i1/q1 and bi/bq at 1111 never reach 0 dB | all five | stability bench, loop breaks |
| buffer_stability (min 45 deg) | 65.3 / 67.6 / 67.0 / 63.7 / 62.6 deg | all five | stability bench, loop breaks |
| bias_startup (max 20 us) | 6.1 / 8.3 / 7.1 / 5.1 / 4.9 us | all five | startup bench |
| ota_gain (own row, min 46 dB) | **41.5 / 43.3 / 40.9 / 41.2 / 38.5 dB** | all five | ota bench |
| mode_capacitance (own row, max 0.25 %) | 0.0014 / 0.094 / 0.092 / 0.092 / 0.096 % | all five | modecap bench |

Bold figures miss their limit and are listed in signoff/pending, with the
Monte Carlo row. The stability rows come from the bench that breaks each
loop (benches/stability.sp with benches/loopgain.py), run on the same
circuit after 00af7ef. The whole
`signoff run` of CI reports every row at every corner in
build/signoff/cbpf/report.json.

## Simulation time

After one seed operating point, the trim routine reaches each trim state and
the corner by short transients and reloads the deck with nodesets from the
settled state, so no later operating point needs ngspice's transient
fallback. One run of each bench took the CPU time below (one ngspice thread,
eight runs side by side, 23 December 2026). A CI run counts every corner and
sample that signoff runs, and must stay under 30 minutes of wall time on 8
cores. The budgets below add up to about 14,000 CPU seconds, or 29 minutes
on 8 cores, against about 11,000 s measured.

| Bench | One run | Runs in CI | Budget |
|---|---|---|---|
| ac | 70 to 95 s | 5 corners, 60 Monte Carlo samples, 5 under the planted fault | 100 s each |
| hd3 | 150 to 160 s | 5 | 180 s each |
| noise | 65 to 90 s | 5 | 100 s each |
| idd | 72 to 91 s | 1 | 100 s |
| stability | 52 to 63 s | 5 | 90 s each |
| startup | 127 s | 5 | 150 s each |
| top | 645 to 800 s | 5 | 15 min each |
| ota, modecap | 3 to 4 s | 5 each | 10 s each |

The whole of `.ci/run` on a clean clone of commit 00af7ef with an empty HOME
took 1767 s (29.4 minutes) of wall time on 8 cores, of which `signoff run`
took 1670 s, on 23 December 2026, and ended in SIGNOFF OPEN: every failure
is on the pending list. A second run on commit cc49b92 took 1323 s and
also ended in SIGNOFF OPEN. The five top runs start late in the run and can
set its end, so the margin under 30 minutes is small. In that run 8
of the 60 Monte Carlo samples of the ac bench stopped without figures, and
the ota, modecap and stability benches at ss_cold still took their operating
point from ngspice's transient fallback. The ota and modecap figures at
ss_cold still rest on that fallback (doc/failures.rst); the stability bench
now reaches every state by transients as the trim routine does.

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
