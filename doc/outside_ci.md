# Runs outside CI

These runs take too long for CI or use corners that the locked configuration
does not define. They run from `recorded/tia_outside.toml`, which includes
`signoff/tia.toml` and adds the crossing corners, the `overload` bench and
sampled rows for the servo and the flicker bench. It lies outside `signoff/`, so
`make test` never runs it. Every figure below is from the receiver with the
core extracted from its layout and the other four blocks as schematics with
estimated wire loads, run with `signoff sim -j 2`. Each section names its run:
the crossings, the overload and the servo and flicker mismatch runs are from the
design before the gain settings and the wake repairs (2026-12-22) and, but for
the crossings' rerun named in their section, were not rerun on the present one; the 200 ac samples are from 2026-12-21 and 2026-12-22
as their section says. The gain settings' own runs are in the last section. The
model's records are in `doc/records.md`.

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
| single 5 uA | recovery to 1 % | 59 us | 159 us | 79 us |
| | first probe (19 us after) | -0.5 % | -0.5 % | -0.6 % |
| | shift at 3-6 us | -115.1 mV | +24.3 mV | -76.7 mV |
| train x2 | recovery to 1 % | 39 us | 99 us | 79 us |
| | first probe | +2.1 % | -1.4 % | -16.9 % |
| | shift at 3-6 us | +21.4 mV | -41.9 mV | +11.6 mV |
| train x5 | recovery to 1 % | 99 us | 139 us | 99 us |
| | first probe | -16.8 % | -1.9 % | -2.1 % |
| | shift at 3-6 us | -3.4 mV | -90.0 mV | -29.5 mV |

From `make overload` on the final design (2026-12-22: Cb, the wake presets and
the 3x upper window of the servo; extracted core, other blocks schematics).
ss_cold_rclow is the cap-low crossing (ss, 1.62 V, 0 C, res and cap low), where
the stacked charge moves x furthest. Every run is back within 1 % in 160 us or
less (180 us before the upper window was made 3x stronger). A large pulse moves
d1 far enough to open one of the servo's windows for a moment, which is why some
first probes after it read up to 17 % off. With the type-1 servo of the first cut the single 5 uA pulse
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
| ss_cold | 4.07 uA | 101.14 dBOhm | 12.6 MHz | 2.89 kHz | 344 mV | 67.5 / 76.8 deg | +3.2 mV | 101.15 dBOhm |
| ff_hot_1v62 | 6.61 uA | 99.56 | 18.9 | 6.84 | 252 | 65.0 / 67.9 | -6.8 | 99.51 |
| ss_hot_1v98 | 5.13 uA | 101.61 | 12.7 | 3.70 | 517 | 66.5 / 72.4 | -3.0 | 101.61 |
| ss_cold_rclow | 5.61 uA | 98.58 | 20.6 | 4.92 | 278 | 67.6 / 75.5 | +3.4 | 98.54 |
| ss_hot_rclow | 7.02 uA | 98.91 | 20.6 | 5.56 | 101 | 66.9 / 73.1 | -2.6 | 98.86 |
| ff_cold_rchigh | 3.87 uA | 101.91 | 11.9 | 4.13 | 823 | 65.7 / 69.0 | -1.0 | 101.93 |
| ff_hot_rchigh | 4.86 uA | 102.23 | 11.8 | 4.65 | 670 | 63.9 / 66.6 | -7.4 | 102.25 |

From `make crossings` on the final design (2026-12-22: Cb in `out_buf`, the wake
presets and the 3x upper window of the servo; extracted core, other blocks
schematics). The upper corner is least at ff with res and cap high (11.8 MHz at
ff_hot_rchigh), where R2 Cb is largest and the loop adds little. The reference
settles to under 0.03 % error from 20 us on in all three start-up runs at every
crossing. Every locked and own row run here is met, and the servo's sign row
reads -95 to -126 deg. The buffer sink's room (`room_buffer_sink`, at least
50 mV) was 39 mV at ss_hot_rclow before the follower and the sink's top device
were widened, and is 101 mV now (doc/failures.md). The stretch row f_low (at
most 5 kHz) reads 5.6 and 6.8 kHz at ss_hot_rclow and ff_hot_1v62, where the
servo's loop gain is highest; `make crossings` prints that miss but, as a
stretch row's, does not count it as a failure. The follower keeps at least 279 mV
(ff_hot_1v62).

### Rerun on the final design

`signoff sim recorded/tia_outside.toml startup ac servo pulse wake` at ss_cold
and the six crossings (2026-12-22, extracted core; `make crossings` runs the
first four). Met at all seven, but at ss, 1.98 V, 70 C, res and cap high
(ss_hot_1v98): zt_mid 98.6-102.1 dBOhm, bw_upper >= 12.9 MHz, pulse 98.5-102.1
dBOhm, every startup row, the follower's and the buffer's rooms (>= 155 mV),
pm_servo >= 63.8 deg (66.8 deg at 20 uA), and the wake rows: after a 10 us ramp
in 20 uA at most 0.79 ms, after a 1 ms ramp at most 0.81 ms (ss_cold_rclow);
supply-good rises at 1.23-1.32 V with 68-107 mV of hysteresis. The stretch row
f_low reads up to 6.7 kHz (ff_hot_1v62).

At ss_hot_1v98 the operating point at 20 uA of ambient fails gmin and source
stepping and falls to a transient operating point that ends with the wake
presets on, so the servo bench reads no loop there and the wake bench voids
its run (its DC line reads `presets-on`). Before supply-good got its hysteresis
and the presets their edge restart, the same servo bench solved there
(pm_servo 66.2 deg, pm_servo_20u 72.5 deg; checkout of the commit before that
merge). A `.nodeset` of the three timer nodes did not help (scratch run). This
crossing is listed in `signoff/pending` (`crossing-ss-hot-1v98`).

## Mismatch (`make mc`)

200 samples of `ac` and 30 of `servo` and `flicker` at tt, seeds 1 to 200 and
1 to 30. The ac samples (first rows) ran on 2026-12-21, before Cb, except the
upper-corner row (below); the servo samples (`make mc-servo`) and the flicker
samples (`make mc-flicker`) ran on the final design (2026-12-22).

| figure | nominal | mean | sigma | least | greatest | samples |
|---|---|---|---|---|---|---|
| Zt at 1 MHz | 100.53 dBOhm | 100.53 | 0.071 | 100.31 | 100.78 | 200 |
| upper corner, with Cb | 15.3 MHz | 15.26 | 0.31 | 14.38 | 15.94 | 200 |
| lower corner | 4.61 kHz | 4.57 | 0.82 | 2.82 | 7.35 | 200 |
| d1 | 1.192 V | 1.196 | 0.038 | 1.093 | 1.280 | 200 |
| servo offset, d1 minus its target | -1.1 mV | -1.7 | 7.4 | -16.3 | +16.8 | 30 |
| servo PM, 0-10 uA | 66.7 deg | 66.7 | 1.0 | 64.2 | 69.1 | 30 |
| servo PM, 20 uA | 71.7 deg | 71.7 | 2.6 | 65.7 | 75.9 | 30 |
| servo crossover, 0 / 20 uA | 6.0 / 13.7 kHz | 5.9 / 13.8 | 1.1 / 2.6 | 4.1 / 9.3 | 8.6 / 19.3 | 30 |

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
This is listed in `signoff/pending`; the attempts are in doc/failures.md, 40,
53 and 74. The present design keeps the same target, so these samples were not
rerun.

## Gain settings (`make gain-records`, `make flicker-depth`)

At tt, 2026-12-22. The linearity and the 25 kOhm flicker runs are on the
extracted core of the final unit counts, before the NMOS beside the R_s bypass
and the restarted wake presets were added (neither acts at zero ambient in a
settled receiver); the step runs, the 500 kOhm flicker run and the flicker
depths were run with `--schematic` after them. On the schematic the 25 kOhm
setting reads ~3 dB low (85.4 against 88.5 dBOhm), since the schematic has no
plate-to-substrate capacitance, which is most of C1 there; its recovery times
are the figures taken from it.

Linear range: the amplitude at which a pulse's transimpedance has moved 1 dB
from that of the smallest (meas.linearity), extracted core, each run from the
operating point (after power-up or an `en` edge the 25 and 50 kOhm ranges are
narrower: `doc/datasheet.md`, Gain settings):

| setting | 1 us pulses | 0.5 us pulses |
|---|---|---|
| 25 kOhm | 3.45 uA (the gain rises: x falls ~1 V and the off sections join) | 7.7 uA (falls) |
| 50 kOhm | 3.70 uA | 4.29 uA |
| 100 kOhm | 2.12 uA (`signoff sim ... linearity`, tt; 1.70-2.72 over the corners) | - |
| 200 kOhm | 1.07 uA | - |
| 500 kOhm | 0.42 uA | - |

Flicker bench (10 uA with 1 uA peak of 120 Hz, 136 pulses): at 25 kOhm with the
bench's own pulses the readings span 88.36-88.45 dBOhm (extracted), M3's room
103 mV and x's 56 mV; at 500 kOhm with the pulses scaled by 0.2 they span
114.43-114.50 dBOhm (schematic), rooms 202 and 58 mV.

Step bench (0 -> 20 -> 0 uA with 100 us edges, and an `en` edge in 20 uA):

| setting | pulses | recovery after 0 -> 20 uA | after 20 -> 0 uA | after an en edge |
|---|---|---|---|---|
| 25 kOhm | 0.5 uA x 1 us | 0.39 ms | 0.41 ms | 0.46 ms |
| 500 kOhm | 0.1 uA x 1 us | 0.34 ms | 0.39 ms | 0.46 ms |

Deepest flicker (`make flicker-depth`, with `--schematic`, 100 kOhm): the flicker
bench on 10 uA with the 120 Hz peak raised in steps of 2 uA; every pulse
(0.1-1 uA, 136 of them over two flicker periods) must read within 1 dB of the
run without flicker.

| peak of the 120 Hz flicker on 10 uA | tt: least and greatest pulse | ss_cold |
|---|---|---|
| 0 | 99.58 to 99.67 dBOhm | 100.24 to 100.33 dBOhm |
| 2 uA (20 %) | 99.56 to 99.67 | 100.19 to 100.33 |
| 4 uA (40 %) | 99.50 to 99.67 | 98.19 to 101.40 (out) |
| 6 uA (60 %) | 93.44 to 99.67 (out) | pulses lost |

So every pulse reads within 1 dB up to 40 % modulation at tt and 20 % at
ss_cold (the steps are 20 % apart). At ss_cold and 40 % the x sink leaves
saturation at the flicker's peaks (least room at x -18 mV); at tt and 60 % the
rooms at d1 and x stay positive (32 and 54 mV) but d1 swings 0.69 V peak to
peak and the pulses met at its extremes read up to 6 dB low.
