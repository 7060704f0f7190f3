# Datasheet: tia, photodiode receiver (first cut, schematic)

Every figure here comes from one whole run of `signoff run signoff/tia.toml`
(2026-12-21) on the schematics of the five blocks with estimated wire loads; no
layout is drawn and no model is built yet. Corners: tt 1.8 V 27 C; ss_cold
1.62 V 0 C and ss_hot 1.62 V 70 C (res, cap high); ff_cold 1.98 V 0 C and ff_hot
1.98 V 70 C (res, cap low). The plots are made by `make plots` from the tt runs of
that signoff run.

## Pins

| pin | function |
|---|---|
| vdd, vss | 1.62-1.98 V supply |
| en | high = on; low stops the reference, pulls every gate line off and clamps `in` to vss |
| in | photodiode anode (cathode at vdd); photocurrent flows into `in` |
| out | to the ADC's 2 pF sampling capacitor |

## Main figures

| figure | tt | range over the five corners | bench |
|---|---|---|---|
| transimpedance at 1 MHz | 100.5 dBOhm | 99.3 (ff_cold) to 101.5 (ss_hot) | ac |
| transimpedance, 30 mismatch samples at tt | 100.3 to 100.6 dBOhm | - | ac |
| upper -3 dB corner | 44.5 MHz | 36.4 (ss_cold) to 49.7 | ac |
| lower -3 dB corner | 2.2 kHz | 1.7 (ss_hot) to 3.0 (ff_cold) | ac |
| input noise, RMS 100 kHz-10 MHz, no ambient | 0.84 pA/rtHz | 0.82 to 0.90 (ss_hot) | noise |
| input noise with 10 uA ambient (photocurrent shot noise excluded) | 1.78 pA/rtHz | 1.67 to 1.95 (ff_hot) | noise |
| Zt shift at 10 uA ambient | +0.02 dB | +0.01 to +0.11 (ff_hot) | ambient |
| feedback loop: phase margin (worst crossing) | 75.7 deg | 73.5 (ss_hot) to 77.6 | loop |
| feedback loop: unity crossing f_c | 33.7 MHz | 27.2 (ss_cold) to 38.3 | loop |
| feedback loop: low crossing f_L | 2.4 kHz | 1.8 (ss_hot) to 3.3 | loop |
| d1 pole | 88 MHz | 74 (ss_hot) to 107 | loop |
| servo phase margin, 0-10 uA | 83.7 deg | 79.2 (ff_hot) to 84.9 | servo |
| servo phase margin, 20 uA | 82.6 deg | 77.1 (ff_hot) to 84.1 | servo |
| servo crossover at 0 / 1 / 10 / 20 uA | 10 / 111 / 517 / 672 Hz | 20 uA: 494 to 981 Hz, 0.23-0.30 of f_L | servo |
| pulse, 0.5 uA x 1 us | 100.4 dBOhm | 99.2 to 101.4 | pulse |
| pulse train on 10 uA (0.1, 0.3, 1 uA) | 100.3 to 100.4 dBOhm | 99.1 to 101.4 (locked rows at tt only) | train |
| supply current, zero ambient | 480 uA | 384 (ss_cold) to 616 (ff_hot) | supply |
| reference current | 5.03 uA | 4.07 (ss_cold) to 6.63 (ff_hot) | startup |
| reference settling after a 10 us ramp, a 1 ms ramp, an en edge | 0 % error from 20 us on | all corners | startup |
| wake-up (d1 within 50 mV of its final value after power-up) | 34.5 ms | 26 to 37 ms | supply |
| en low, 10 uA of light: V(in) | 24 mV | 18 to 34 mV | ambient |

The wake-up time is set by the ambient servo: its integrator moves at about
2.5 mV/ms (0.15 nA into 60 pF), and its idle crossover is ~10 Hz. It is a
datasheet figure, not a row. Bench `step` (own rows, every corner) holds the
receiver to recovering within 1 ms after a 0 -> 20 -> 0 uA ambient step with
100 us edges and after an `en` edge in 20 uA of light; this cut does not: on the
schematic (`signoff sim signoff/tia.toml step`, every corner) d1 sits at ~14 mV
and every pulse reads nothing for the whole 20 uA plateau and after the en
edge, and after the step down d1 is still 150-260 mV away from its settled state at
the end of the 2.9 ms plateau, so all three figures read their plateau's length
(2.9, 2.9 and 3.0 ms). The sink stays at 0.1-0.2 uA in these runs.

![transimpedance](zt.png)
![input noise](noise.png)
![pulse](pulse.png)
![pulse train](train.png)

## Noise breakdown (bench noise, RMS density over 100 kHz-10 MHz, zero ambient)

From ngspice's integrated-noise listing (`nc_*` figures of the noise bench):

| source | tt | ss_hot |
|---|---|---|
| M1, input device (thermal and flicker) | 0.56 | 0.65 |
| M5, x sink | 0.34 | 0.35 |
| Ms, ambient sink at idle current | 0.22 | 0.24 |
| cgm_ref M1 (reaches the input through the reference-derived lines) | 0.22 | 0.19 |
| R2 (divided by G) | 0.17 | 0.17 |
| M3, gain-boost source | 0.15 | 0.18 |
| R_B, input bias | 0.16 | 0.16 |
| total | 0.84 | 0.90 |

A lone R2 (res_high_po_0p35, L = 24.3 um) makes the same thermal noise as an
ideal resistor of its measured value in every corner (ratio 1.000, F10).

## Operating point and room (bench ac, tt)

in 0.63 V, d1 1.23 V (servo target vdd - ~0.55 V), x 1.07 V, out1 1.53 V.
V_DS - V_DSAT: follower M2 390 mV, buffer 869 mV; out above the buffer sink's two
V_DSAT by 441 mV (129 mV at ss_hot, the least). Over the pulse train M5 keeps at
least 51 mV (ff_cold) and its cascode 118 mV (ss_hot) (F3). The core's rooms are
taken from net voltages and the V_DSAT of bench replicas (same model, W, L, nf,
terminals copied by VCVS; `benches/core_replicas.inc`), so that they still read
on the extracted core; at tt they agree with the devices' own probes within
1 mV (the replicas see terminal voltages, the probes the intrinsic ones). Over 30 mismatch samples at tt d1 spreads from
1.10 to 1.39 V (the servo's OTA offset, multiplied by its /20 error divider) and
the upper corner from 34.3 to 56.8 MHz.

## Ambient flicker

|V(d1)/I| at 120 Hz with 10 uA ambient is 131.9 dBOhm at tt (129-136 over the
corners): 1 uA of 120 Hz lamp flicker would move d1 by ~3.9 V, far beyond its
room. The type-1 servo, kept below f_L/3 for its phase margin (F1), cannot hold
d1 against flicker. Bench `flicker` (own rows, every corner: 136 pulses, the
0.5 uA pulse and the train at 34 flicker phases over two periods) shows it on
the schematic (`signoff sim signoff/tia.toml flicker`):

| figure | tt | ss_cold |
|---|---|---|
| least / greatest pulse Zt (dBOhm) | 0 / 99.9 | 0 / 101.0 |
| least room at d1 (M1, M4, M3), mV | -338 | -319 |
| least room at x (M5, M5c, M2), mV | -330 | -283 |
| d1 / x peak-to-peak, mV | 1782 / 1387 | 1605 / 1205 |

A pulse that moves out the wrong way or not at all reads 0 dBOhm.

## Supply rejection

Bench psrr, zero ambient, an AC source on vdd and two receivers: one with the
photodiode's cathode on vdd as in use, one with it on a quiet source at the same
DC level. PSRR here is 20 log10 |v(vdd)/v(out)|, so 0 dB means `out` follows the
supply one to one and a negative figure means it moves more than the supply.
Figures from `signoff sim signoff/tia.toml psrr` at the five corners
(2026-12-21, schematic), tt with the range over the corners:

| frequency | cathode on vdd | cathode on a quiet node |
|---|---|---|
| 1 kHz | 0.56 dB (0.36 to 0.82) | 0.56 dB (0.36 to 0.81) |
| 100 kHz | 0.49 dB (0.33 to 0.68) | 0.53 dB (0.35 to 0.75) |
| 1 MHz | -3.75 dB (-4.34 to -3.12) | 0.59 dB (0.41 to 0.78) |
| 10 MHz | -21.7 dB (-22.7 to -20.6) | -2.57 dB (-3.33 to -2.03) |

R2 hangs from vdd and vg2 follows it, so `out` follows the supply below 1 MHz
whatever the photodiode does. At tt, 1 mV of supply ripple below 100 kHz reads as
about 9 nA of photocurrent. With the cathode on vdd, the photodiode's 2 pF turns
the ripple into input current that rises with frequency (12.6 uA/V at 1 MHz),
which the receiver amplifies like a signal. A pseudo-differential output is the
planned remedy.

## Linear input range

Bench linearity, zero ambient: one 1 us pulse a run, 0.1 to 6 uA. The
transimpedance of each pulse is taken as in the pulse bench, and the 1 dB point
is where it has fallen 1 dB below that of the 0.1 uA pulse (interpolated
linearly in amplitude). From `signoff sim signoff/tia.toml linearity` at the
five corners (2026-12-21, schematic), in dBOhm:

| corner | 0.1 uA | 2 uA | 3 uA | 5 uA | 1 dB point |
|---|---|---|---|---|---|
| tt | 100.40 | 100.50 | 98.12 | 93.68 | 2.60 uA |
| ss_cold | 101.06 | 100.59 | 97.07 | 92.63 | 2.14 uA |
| ss_hot | 101.40 | 101.47 | 99.40 | 94.96 | 2.68 uA |
| ff_cold | 99.19 | 99.32 | 97.24 | 92.81 | 2.70 uA |
| ff_hot | 99.47 | 99.60 | 99.52 | 95.09 | 3.42 uA |

Up to 2 uA the pulse reads within 0.15 dB of its small-signal value (0.5 dB
at ss_cold). The follower M2 carries G times the pulse out of R2, so the range
ends near I2/G, where M2 runs out of current (at tt with a 4 uA pulse, M2's
10.6 uA falls to zero and out1 reaches vdd). Recovery from larger pulses is in
`doc/outside_ci.md`.

## Known limits of this cut

- At ss_cold, some operating points on the way to 10-20 uA of ambient fail
  ngspice's gmin and source stepping (9 to 30 such reports in the noise,
  ambient, loop and servo runs) before the next step converges. The benches reach every ambient
  level in steps of 1 uA or less from a solved point; the figures of those runs
  are in line with the other corners.
- The model, the drawn core, the model's circuit fault, the layout fault and
  the comparison of the closed-form gain and bandwidth with these figures are
  not built (`signoff/pending`).
