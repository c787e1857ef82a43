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

Every figure below is from the schematic netlists (no layout exists yet), from
`signoff sim signoff/cbpf.toml BENCH --corner C` runs of 22 December 2026.

| Row | Figure | Corner | Run |
|---|---|---|---|
| function_typical (top.irr_db, min 30 dB) | 33.8 dB, code 1001 | tt | top bench |
| image_rejection (min 30 dB) | 34.1 / 34.1 / 34.3 / 33.3 / 34.4 dB | tt / ss_cold / ss_hot / ff_cold / ff_hot | ac bench |
| centre_frequency (0.95 to 1.05 MHz) | 1.022 / 1.018 / 0.984 / **1.092** / 1.002 MHz | same order | ac bench |
| passband_ripple (max 1.5 dB) | 1.29 / 1.23 / **1.99** / **1.82** / 1.20 dB | same order | ac bench |
| cmfb_stability / buffer_stability (min 45 deg) | 88.7 / 65.1 deg | tt | stability bench |
| bias_startup (max 20 us) | 6.1 us | tt | startup bench |
| mode capacitance goal (max 0.25 %) | 0.0014 % | tt | modecap bench |

Bold figures miss their limit and are listed in signoff/pending. Figures at
the other corners and rows (hd3, noise, idd, Monte Carlo) come from the
`signoff run` report in build/signoff/cbpf/report.json. The one whole run of
`.ci/run` on a clean clone with an empty HOME took 27 min 40 s wall time (198
CPU minutes on 8 cores) and ended in SIGNOFF FAIL: image_rejection_mc,
cmfb_stability, buffer_stability and the modecap goal failed without being on
the pending list. They are now listed in signoff/pending; CI has not been run
again since, so it is not yet known to be green. hd3 missed only its stretch
row (-48.1 dBc at ff_cold against -50).

## Commands

    make sim     # the whole circuit at typical, one bench per process, prints the figures
    make test    # what CI runs: build of trim_fsm, pytest, signoff run, the pending list

Required tools: ngspice with d_cosim (ivlng.so), Icarus Verilog, Python 3 with
pytest, the ihp-sg13g2 kit under $PDK_ROOT, and `signoff`, the project's
sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed
off; SIGNOFF OPEN means every failure is on the pending list.

## Layout of the sources

cells/ one subcircuit per block, benches/ plain ngspice decks, rtl/ trim_fsm,
tools/gmid.py the gm/ID tables (`make gmid`, build output), signoff/ the locked
limits and the configuration, tests/ pytest and test cases, doc/ the design
review table and the failure notes.
