# skora-lumen: photodiode receiver for a pulse-oximetry chip (SKY130)

The photodiode receiver of a wrist-worn pulse-oximetry and heart-rate chip, on
SKY130 transistors: a capacitive-feedback transimpedance amplifier. A cascoded
common-source input stage holds the photodiode's anode at a virtual ground, the
signal current flows through C2, and the follower drives C1 so that the current
into R2 is G = 1 + C1/C2 times the photocurrent. The gain G adds no noise:
R2's noise reaches the input divided by G (after "A design methodology for
programmable-gain low-noise TIA in CMOS", section 2, eq. 1, 2 and 11). C1 is
built in four switched sections, so the thermometer pins `gain1`-`gain4` pick
25, 50, 100, 200 or 500 kOhm (100 kOhm with `gain1` and `gain2` high, where the
specification's rows hold); at 25 and 50 kOhm a series resistor at the
follower's source holds the loop's crossing where it is at 100 kOhm. Around the
core sit a constant-gm reference with a start-up that senses the DC state, bias
distribution with filtered gate lines, a pseudo-resistor and a supply-good
detector, a type-2 ambient-current servo that sinks up to 20 uA of DC
photocurrent at the input and holds the receiver through 120 Hz lamp flicker,
and a source-follower buffer into the ADC's 2 pF sampling capacitor. Supply 1.62
to 1.98 V, 0 to 70 C; `en` is a pin. The core `tia_core` is drawn in Magic
(`layout/tia_core.tcl`, `doc/layout.png`) and every row is judged with it
extracted; the other four blocks are schematics. A Verilog-A model
(`model/tia.va`, OpenVAF) takes its parameters from block simulations at each
corner and setting and carries the records too long for the transistors.

```
                 vdd
                  |   photodiode (2 pF; photocurrent flows into in)
                  |
  in ---+--[M1 + M4 cascode]-- d1 --||Cc-- g2 --[M2 follower]-- out1 --[out_buf]--> out (ADC 2 pF)
        |   load R1 (1/5) + M3 (4/5)            | xs               R2 to vdd,
        |                                       +-- M5/M5c sink    Cb to vss (band limit)
        |                                       R_s (Rsa + Rsb; shorted from 100 kOhm up,
        |                                       |    Rsb shorted at 50 kOhm)
        +-- C2 -- xc2 ==probe== x --------------+-- C1: S1..S4 (10, 22, 44, 138 units of 0.5 pF),
        |                                            each plate switched to vss by gain1..gain4
        |                                            (soft start, ramped switch, held at x when off)
        +-- amb_sink: R_B from V_b1; type-2 servo senses d1 ==probe== d1s
            (OTA1 -> R_z1 C_z1 -> OTA2 -> R_z2 C_z2 -> V->I -> 1:1 sink at in),
            window path for large steps; en low clamps in to vss

  cgm_ref --ibn/ibp--> bias_dist --RC-filtered gate lines--> tia_core, out_buf, amb_sink
  (start-up, en)        vg2 --pseudo-resistor--> g2; supply-good from the bias lines' currents
                        holds g2 at d1 + V_SG (~0.07 ms) after power-up or an en edge
```

## Results

From the last whole runs of `signoff run signoff/tia.toml` and
`signoff run signoff/tia_core.toml` (2026-12-22, the final design): the core
extracted from its layout (capacitance only), the other four blocks as
schematics with junction areas and estimated wire loads; five corners (tt 1.8 V
27 C, ss_cold 1.62 V 0 C, ss_hot 1.62 V 70 C, ff_cold 1.98 V 0 C, ff_hot 1.98 V
70 C); mismatch 30 fixed seeds at tt. The locked rows hold at the 100 kOhm
setting. The model rows judge `model/tia.va` with parameters from block
simulations of those same netlists. Verdicts: `tia` SIGNOFF PASS, `tia_core` SIGNOFF PASS. `signoff/pending` lists
two items of runs outside CI: M3's room under flicker over mismatch (below), and
the 20 uA operating point at the corner crossing ss, 1.98 V, 70 C, which falls to
a transient op with the wake presets on (`doc/outside_ci.md`).

| row | limit | tt | worst corner | bench | view |
|---|---|---|---|---|---|
| zt_mid: transimpedance at 1 MHz | 94 to 103 dBOhm | 100.4 | 99.4 (ff_cold), 101.3 (ss_hot) | ac | extracted core |
| zt_mid_mismatch: the same, 30 samples | 94 to 103 dBOhm | 100.3 to 100.6 | - | ac | extracted core |
| bw_upper: upper -3 dB corner | >= 10 MHz | 16.5 | 12.9 (ss_cold) | ac | extracted core |
| noise_in: RMS input noise 100 kHz-10 MHz | <= 1 pA/rtHz | 0.821 | 0.903 (ss_hot) | noise | extracted core |
| zt_ambient: shift with 10 uA ambient | -1 to 1 dB | -0.007 | -0.019 (ff_cold) | ambient | extracted core |
| pm_tia: loop phase margin, every crossing | >= 55 deg | 64.8 | 61.9 (ff_hot) | loop | extracted core |
| pm_servo: servo phase margin, 0-10 uA | >= 55 deg | 66.5 | 63.6 (ff_hot) | servo | extracted core |
| startup: reference error 20 us after a 10 us ramp | <= 2 % | 0.0001 | 0.002 (ss_cold) | startup | extracted core |
| startup_final: reference current | >= 0.5 uA | 5.03 | 4.07 (ss_cold) | startup | extracted core |
| idd: supply current (rated at tt only) | <= 600 uA | 505 | tt only | supply | extracted core |
| pulse: 0.5 uA x 1 us pulse | 94 to 103 dBOhm | 100.4 | 99.3 (ff_cold), 101.3 (ss_hot) | pulse | extracted core |
| train_min: lowest pulse on 10 uA (tt) | >= 94 dBOhm | 100.4 | tt only | train | extracted core |
| train_max: highest pulse on 10 uA (tt) | <= 103 dBOhm | 100.4 | tt only | train | extracted core |
| model_zt: the model's transimpedance at 1 MHz | 94 to 103 dBOhm | 100.48 | 99.43 (ff_cold), 101.36 (ss_hot) | model | model |
| model_agree: model minus transistors at 1 MHz | -1 to 1 dB | +0.055 | +0.063 (ff_hot) | model | model and extracted core |
| zt_core: transimpedance, tia_core configuration | 94 to 103 dBOhm | 100.4 | 99.4 (ff_cold), 101.3 (ss_hot) | ac | extracted core |
| f_low (stretch): lower -3 dB corner | <= 5 kHz | 4.5 | 7.4 (ff_hot), missed | ac | extracted core |
| noise_ambient (stretch): noise with 10 uA | <= 3 pA/rtHz | 2.25 | 2.64 (ff_hot) | noise | extracted core |

The gain settings' own rows (`signoff/tia.toml`, every corner, extracted core):

| setting | Zt at 1 MHz minus 100 kOhm's (limit) | upper corner (limit) | noise 0.1-10 MHz (limit) | loop margin, every crossing (>= 55 deg) | test pulse minus Zt at 1 MHz (+-0.5 dB) | bench |
|---|---|---|---|---|---|---|
| 25 kOhm | -11.92, -12.16 to -11.66 dB (-12.04 +-0.5) | 14.3, >= 12.3 MHz (>= 10) | 1.53, <= 1.68 pA/rtHz (<= 2) | 65.0, >= 62.3 deg | +0.05 (1.5 uA x 1 us), +0.09 (3 uA x 0.5 us); within 0.11 | ac_gain, noise_gain, loop_gain, pulse_gain |
| 50 kOhm | -6.16, -6.25 to -6.06 (-6.02 +-0.5) | 15.2, >= 11.5 (>= 10) | 1.00, <= 1.09 (<= 1.2) | 64.9, >= 62.1 | +0.02 (1 uA); within 0.07 | as above |
| 200 kOhm | +5.95, 5.89 to 6.01 (+6.02 +-0.5) | 11.2, >= 8.5 (>= 6) | 0.79, <= 0.88 (<= 1) | 65.1, >= 62.3 | -0.02 (0.25 uA); within 0.05 | as above |
| 500 kOhm | +13.92, 13.84 to 13.99 (+13.98 +-0.5) | 5.3, >= 4.0 (>= 2.5) | 0.78, <= 0.89 (<= 1) | 65.8, >= 63.2 | +0.08 (0.1 uA); within 0.22 | as above |

A change of setting between pulses (100 -> 500 -> 25 -> 100 kOhm, pulses every
20 us; bench `gain`) reads within 1 dB 31-51, 11 and 31-51 us after its edge
(rows at most 100 us), and the charge the sections draw moves out1 by at most
0.45 of its room (row at most 0.5). With `en` low the receiver draws 0.01 uA at
tt and at most 0.52 uA (ff_hot) at 500 and at 25 kOhm (`enoff`, rows at most
1 uA). The model agrees with the transistors at 25 and 500 kOhm within 0.08 dB
(`model`).

The project's own rows (design review, `doc/design_review.rst`) are in
`signoff/tia.toml`. From the same run, at the 100 kOhm setting: pulses on 1 uA
of 120 Hz flicker read 99.2 to 101.3 dBOhm at every corner (`flicker`); the
servo's offset referred to d1 is -16.8 to +15.8 mV over 30 samples (`offset`);
after a 0 -> 20 -> 0 uA step with 100 us edges the receiver reads pulses within
1 dB again in 0.16 to 0.77 ms and after an `en` edge in 20 uA in 0.29 to 0.75 ms
(`step`; the sink peaks at 21.0 uA); with `en` tied high it reads 0.5 uA pulses
within 1 dB and d1 within 50 mV 0.30-0.78 ms after the end of a 10 us supply
ramp and 0.004-0.69 ms after the end of a 1 ms ramp, at 0 and 20 uA (`wake`);
supply-good rises at 1.23-1.32 V with 68-107 mV of hysteresis; and the noise at
`out` over 1 kHz-1 GHz, which one ADC sample sees, is 0.97 mV rms at tt and at
most 1.17 mV (ff_hot; own row noise_out_wb, at most 1.5 mV). Outside CI and
listed: over 30 mismatch samples of the flicker bench (`make mc`, run on the
design before the gain settings) M3 keeps under 20 mV of room at the flicker's
peaks in two samples (2.5 mV at worst), since the d1 target follows the bias
current (`doc/failures.md`, 40, 53 and 74). All planted faults are caught:
start-up cut, pseudo-resistor short, Cb drawn for 3.4 pF (twice: the
transistors' bandwidth and the model's), a C1 section one unit short (caught by
the 25 kOhm ratio, at the ff corners only; the margin is in
`doc/design_review.rst`, G2), and the layout fault in `tia_core`. The drawn core
is 380.5 um x 349.9 um (0.133 mm2). The datasheet (`doc/datasheet.md`) has the
curves, the noise breakdown, the closed-form comparison and the figures that are
not rows; the model's records are in `doc/records.md`; runs outside CI in
`doc/outside_ci.md`.

## Commands

    make sim     # the whole receiver at typical: pulse and ac, figures printed
    make test    # what CI runs: deps, netlist, pytest, signoff run on each configuration

`make test` needs xschem, ngspice, OpenVAF, Magic, netgen, KLayout and `signoff` on the
PATH (the machine image provides them) and installs the Python packages it uses. CI (`.ci/run`) installs
the Debian packages of any tool that is missing and stops if `signoff` is. `signoff` is the
project's sign-off tool: it runs the benches at every corner and holds each
figure to the locked specification. Its last line decides: only SIGNOFF PASS is
signed off; SIGNOFF OPEN means every failure is on the pending list
(`signoff/pending`), which CI prints; SIGNOFF FAIL or ERROR fails CI.

Other targets: `make netlist` (xschem leaves to build/netlist/, headless),
`make layout` (the core's GDS to build/layout/, Magic), `make layout-png`
(`doc/layout.png` from it, KLayout's Python module),
`make plots` (the datasheet curves from the tt runs of the last whole run, or
of the spec folder that PLOTS_FROM names), `make closed-form` (the datasheet's
closed-form tables from the model bench of the last whole run), `make pytest`.
Runs too long for CI are recorded in `doc/outside_ci.md`: `make overload`
(recovery after 2x and 5x the train's charge and a 5 uA pulse), `make crossings`
(each block's shortest bench at the corner crossings) and `make mc` (mismatch:
200 samples of `ac`, 30 of `servo` and of `flicker`); the model's records are
in `doc/records.md`: `make records` (one second of pulses under 120 and 100 Hz
flicker, linearity to 5 uA and an ambient ramp to 20 uA, on the model, beside the
transistors' flicker and linearity benches); `make gain-records` (linearity at
each gain setting, the flicker and step benches at 25 and 500 kOhm) and `make
flicker-depth` (the flicker bench at deeper 120 Hz modulation). They use `recorded/tia_outside.toml`,
which adds corners, benches and sampled rows to `signoff/tia.toml` and lies
outside `signoff/`, so CI never runs it.

## Layout of the repository

- `xschem/`: the five leaf blocks as xschem schematics (`tia_core`, `cgm_ref`,
  `bias_dist`, `amb_sink`, `out_buf`), each with a symbol; every device has the
  reason for its size beside it.
  `xschem/tia_core.sch` and `xschem/amb_sink.sch` are generated from the device
  tables in `tools/tia_core_sch.py` and `tools/amb_sink_sch.py` through
  `tools/schematic.py` (edit a table, then run its script); a test checks that
  the committed schematics are their output.
- `layout/tia_core.tcl`: the core in Magic: the kit's device generators,
  wiring painted; C1's four sections and C2 as one common-centroid array of
  221 MIM units with a dummy ring (the script checks every section's centroid),
  Cc and the gain devices beside it. `signoff/tia_core.toml` holds its DRC,
  LVS and the zt_core row.
- `spice/tia.spice`: the top level, hand-written, with the loop probes.
- `benches/`: plain ngspice decks, one per bench; `benches/photodiode.spice` is
  the bench photodiode; `benches/blocks/` holds block decks used while a block
  is designed (run from a folder holding the corner header from
  `benches/blocks/header.sh` and the block's netlist).
- `meas/`: the Python measurements the benches call as `post`; tests in `tests/`.
- `model/`: the Verilog-A model `tia.va`, `extract.py` (the `model` bench:
  parameters from block simulations, the model and the closed form against the
  transistors) and `records.py` (its long records); their decks are in
  `benches/model/`.
- `signoff/`: the configuration, the locked limits (an unchanged copy) and the
  pending list.
- `recorded/`: the configuration of the runs outside CI.
- `doc/`: datasheet, design-review table (`design_review.rst`), failures met on
  the way, the runs outside CI, plots.
- `tools/closed_form.py`: writes the datasheet's closed-form tables from the
  model bench's figures.
- `tools/plots.py`: makes the datasheet PNGs from a signoff run; given a
  `signoff sim` folder and figure names (`python3 tools/plots.py build/sim_flicker
  flicker`) it makes only those, and stops on a missing folder or file.
