# Runs outside CI

These runs take too long for CI or use corners that the locked configuration
does not define. They run from `recorded/tia_outside.toml`, which includes
`signoff/tia.toml` and adds the crossing corners, the `overload` bench and
sampled rows for the servo and the flicker bench. It lies outside `signoff/`, so
`make test` never runs it. Every figure below is from the receiver with the
core extracted from its layout and the other four blocks as schematics with
estimated wire loads (no model), run on 2026-12-21 with `signoff sim -j 2`
on the type-2 servo as committed (window path into v2 and C_z2, hold of the
first integrator).

## Overload (`make overload`)

Each run starts with a 0.5 uA x 1 us probe pulse at 5 us as the baseline. The
overload follows at 25 us, and 0.5 uA probes repeat every 20 us up to 4 ms. The
single 5 uA x 1 us pulse runs at zero ambient. The train runs at 10 uA ambient
with the `train` bench's pulses (0.1, 0.3 and 1 uA, 20 us apart) at twice and
five times their height. The recovery time runs from the end of the last
overload pulse to the first probe from which every probe reads within 1 % of
the baseline probe, so it comes in steps of 20 us. The shift is `out` over 3-6 us
after the overload, less its level before the baseline probe.

| run | figure | tt | ss_cold | ss_cold_rclow |
|---|---|---|---|---|
| single 5 uA | recovery to 1 % | 119 us | 179 us | 139 us |
| | first probe (19 us after) | -0.4 % | -0.1 % | -29.9 % |
| | shift at 3-6 us | -115.0 mV | +22.8 mV | -76.7 mV |
| train x2 | recovery to 1 % | 99 us | 99 us | 79 us |
| | first probe | -18.5 % | -1.1 % | -33.3 % |
| | shift at 3-6 us | +15.7 mV | -41.9 mV | +6.3 mV |
| train x5 | recovery to 1 % | 139 us | 179 us | 139 us |
| | first probe | -6.3 % | -8.7 % | +46.6 % |
| | shift at 3-6 us | +8.4 mV | -85.9 mV | -7.2 mV |

ss_cold_rclow is the cap-low crossing (ss, 1.62 V, 0 C, res and cap low), where
the stacked charge moves x furthest. Every run is back within 1 % in 180 us or
less. A 5 uA pulse moves d1 far enough to open the servo's lower window for a
moment, which is why the first probes after it read up to 30 % off at the
cap-low crossing. With the type-1 servo of the first cut the single 5 uA pulse
took 1.7 ms at tt and had not recovered within 4 ms at ss_cold: its ~10 Hz
crossover at zero ambient left `out` ~2 mV low for milliseconds. The type-2
servo crosses at 3-10 kHz at zero ambient and takes that residue out within a
few probes.

## Corner crossings (`make crossings`)

Each block's shortest bench runs once at each crossing that the specification's
ranges allow. The reference is covered by `startup`, the bias distribution and
the core by `ac`, the servo by `servo`, and the buffer by `ac` (its room) and
`pulse`. The crossings are named corners of `recorded/tia_outside.toml`:

| corner | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold (locked) | ss | 1.62 V | 0 C | high |
| ff_hot_1v62 | ff | 1.62 V | 70 C | low |
| ss_hot_1v98 | ss | 1.98 V | 70 C | high |
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ss_hot_rclow | ss | 1.62 V | 70 C | low |
| ff_cold_rchigh | ff | 1.98 V | 0 C | high |
| ff_hot_rchigh | ff | 1.98 V | 70 C | high |

| corner | iref | Zt 1 MHz | upper corner | f_low | buffer sink room | servo PM 0-10 / 20 uA | servo offset | pulse |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 4.07 uA | 101.17 dBOhm | 12.5 MHz | 2.88 kHz | 344 mV | 67.3 / 76.7 deg | +3.2 mV | 101.15 dBOhm |
| ff_hot_1v62 | 6.61 uA | 99.57 | 18.8 | 6.80 | 252 | 65.0 / 67.9 | -6.7 | 99.51 |
| ss_hot_1v98 | 5.13 uA | 101.64 | 12.6 | 3.69 | 517 | 66.4 / 72.4 | -3.0 | 101.61 |
| ss_cold_rclow | 5.61 uA | 98.59 | 20.4 | 4.88 | 278 | 67.4 / 75.4 | +3.4 | 98.54 |
| ss_hot_rclow | 7.02 uA | 98.92 | 20.4 | 5.52 | 101 | 66.7 / 73.1 | -2.6 | 98.86 |
| ff_cold_rchigh | 3.87 uA | 101.94 | 11.8 | 4.12 | 823 | 65.7 / 69.0 | -1.0 | 101.93 |
| ff_hot_rchigh | 4.86 uA | 102.27 | 11.7 | 4.64 | 670 | 63.8 / 66.7 | -7.4 | 102.25 |

The upper corner column is from a later run with the band-limiting capacitor Cb
in `out_buf`: `signoff sim -j 3 recorded/tia_outside.toml ac pulse --corner` at
these seven corners, `--samples 0` (2026-12-22, extracted core, other blocks
schematic). There the corner is least at ff with res and cap high (11.7 MHz at
ff_hot_rchigh), where R2 Cb is largest and the loop adds little, and Zt and the
pulse read within 0.03 dB of the columns beside it. The reference settles to 0 %
error from 20 us on in all three start-up runs at every crossing. Every locked
row run here is met, and the servo's sign row reads -95 to -126 deg. The buffer
sink's room (`room_buffer_sink`, at least 50 mV) was 39 mV at ss_hot_rclow
before the follower and the sink's top device were widened, and is 101 mV now
(doc/failures.md). The stretch row f_low (at most 5 kHz) reads 5.5 and 6.8 kHz
at ss_hot_rclow and ff_hot_1v62, where the servo's loop gain is highest. The
follower keeps at least 279 mV (ff_hot_1v62).

## Mismatch (`make mc`)

200 samples of `ac` and 30 of `servo` and `flicker` at tt, seeds 1 to 200 and
1 to 30. The servo and flicker samples ran just before the output buffer was
widened (doc/failures.md); the buffer is outside both loops, and at the five
corners that change moved the flicker bench's pulse readings by under 0.02 dB.

| figure | nominal | mean | sigma | least | greatest | samples |
|---|---|---|---|---|---|---|
| Zt at 1 MHz | 100.53 dBOhm | 100.53 | 0.071 | 100.31 | 100.78 | 200 |
| upper corner, with Cb | 15.3 MHz | 15.26 | 0.31 | 14.38 | 15.94 | 200 |
| lower corner | 4.61 kHz | 4.57 | 0.82 | 2.82 | 7.35 | 200 |
| d1 | 1.192 V | 1.196 | 0.038 | 1.093 | 1.280 | 200 |
| servo offset, d1 minus its target | -1.1 mV | -3.1 | 6.5 | -15.0 | +10.6 | 30 |
| servo PM, 0-10 uA | 66.6 deg | 66.5 | 1.0 | 64.2 | 68.9 | 30 |
| servo PM, 20 uA | 71.7 deg | 72.0 | 2.9 | 66.2 | 76.8 | 30 |
| servo crossover, 0 / 20 uA | 5.9 / 13.6 kHz | 5.9 / 13.3 | 1.3 / 3.0 | 3.9 / 8.9 | 8.7 / 19.7 | 30 |

The upper corner row is from `signoff sim -j 3 recorded/tia_outside.toml ac
--corner tt --samples 200` with the band-limiting capacitor Cb (2026-12-22). R2 Cb
now sets the corner, so its sigma fell from 4.0 to 0.31 MHz. Zt and the lower
corner in that run agree with the rows above within 0.03 dB and 0.02 kHz.

Flicker over 30 samples (the `flicker` bench, rows `flicker_zt_min_mc` and
`flicker_room_d1_mc` of `recorded/tia_outside.toml`), rerun with the wake presets
and the 3x upper window of the final design: `make mc-flicker` (2026-12-22):

| figure | nominal | mean | sigma | least | greatest | samples |
|---|---|---|---|---|---|---|
| least pulse Zt under flicker | 100.40 dBOhm | 100.39 | 0.079 | 100.21 | 100.55 | 30 |
| greatest pulse Zt under flicker | 100.51 dBOhm | 100.51 | 0.074 | 100.33 | 100.65 | 30 |
| least room at d1 (M1, M4, M3) | 79.7 mV | 93.7 | 51.6 | **2.5** | 194.2 | 30 |
| least room at x (M5, M5c, M2) | 56.3 mV | 57.0 | 6.6 | 43.9 | 69.1 | 30 |

The transimpedance row holds over all 200 samples, and every pulse on flicker
reads within 0.3 dB of nominal in all 30. The servo's offset referred to d1
stays within 15 mV (own row `servo_offset`, in CI), but d1 itself spreads
wider (sigma 38 mV), because its target vt = vdd - I R follows the mismatch of
the bias current that reaches the servo. In two of the 30 flicker samples M3
comes within 20 mV of the edge of saturation at the flicker's peaks (2.5 mV in
the worst; the row asks for 20 mV; before the wake changes one sample, 5.3 mV).
This is listed in `signoff/pending`; the attempts are in doc/failures.md, 40
and 53.
