# Runs outside CI

These runs take too long for CI or use corners that the locked configuration
does not define. They run from `recorded/tia_outside.toml`, which includes
`signoff/tia.toml` and adds the crossing corners, the `overload` bench and one
sampled servo row. It lies outside `signoff/`, so `make test` never runs it.
Every figure below is from the schematics of the five blocks with estimated wire
loads (no layout, no model), run on 2026-12-21 with `signoff sim -j 2`. The
ambient servo is being redesigned, so these are figures of the present type-1
servo and will be run again once the new servo lands.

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
| single 5 uA | recovery to 1 % | 1719 us | not within 3959 us (1.09 % at the end) | 2279 us |
| | first probe (19 us after) | +66.7 % | +60.3 % | +160.4 % |
| | shift at 3-6 us | +126.7 mV | +174.6 mV | +182.1 mV |
| train x2 | recovery to 1 % | 59 us | 99 us | 79 us |
| | first probe | +1.3 % | +3.9 % | +14.1 % |
| | shift at 3-6 us | -3.5 mV | -0.6 mV | +23.3 mV |
| train x5 | recovery to 1 % | 79 us | 119 us | 79 us |
| | first probe | +39.3 % | +58.1 % | +96.6 % |
| | shift at 3-6 us | +92.8 mV | +142.6 mV | +150.6 mV |

ss_cold_rclow is the cap-low crossing (ss, 1.62 V, 0 C, res and cap low), where
the stacked charge moves x furthest. The trains recover within 60-120 us. The
single 5 uA pulse is ten times the largest pulse of the specification's train and
twice the linear range (datasheet, linear input range). Its probes come back to
within ~2 % in 200-300 us, but the last percent drags on for milliseconds with
`out` ~2 mV under its idle level. Near 1 % the error falls by only ~0.01 % per
probe, so that recovery time moves by a few hundred microseconds with the time
step (1719 us here with steps of at most 50 ns, ~1.9 ms at 100 ns). The slow
tail is not traced to a node yet. The servo, with its ~10 Hz crossover at zero
ambient, is the slowest loop there and the first suspect.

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

| corner | iref | Zt 1 MHz | upper corner | f_low | buffer sink room | servo PM 0-10 / 20 uA | pulse |
|---|---|---|---|---|---|---|---|
| ss_cold | 4.07 uA | 101.12 dBOhm | 36.4 MHz | 1.89 kHz | 301 mV | 84.9 / 84.1 deg | 101.10 dBOhm |
| ff_hot_1v62 | 6.61 uA | 99.44 | 46.7 | 2.99 | 194 | 80.9 / 79.0 | 99.41 |
| ss_hot_1v98 | 5.13 uA | 101.60 | 44.1 | 1.59 | 461 | 83.3 / 82.5 | 101.57 |
| ss_cold_rclow | 5.61 uA | 98.53 | 51.3 | 3.31 | 230 | 85.4 / 84.3 | 98.46 |
| ss_hot_rclow | 7.02 uA | 98.86 | 58.0 | 2.91 | **39.0** | 85.2 / 84.1 | 98.79 |
| ff_cold_rchigh | 3.87 uA | 101.89 | 34.5 | 1.68 | 783 | 82.8 / 81.8 | 101.87 |
| ff_hot_rchigh | 4.86 uA | 102.06 | 29.7 | 1.94 | 619 | 75.4 / 73.7 | 102.11 |

The reference settles to 0 % error from 20 us on in all three start-up runs at
every crossing. Every locked row run here is met. One own row is missed: the
buffer sink's room (`room_buffer_sink`, at least 50 mV) is 39.0 mV at
ss_hot_rclow, where out1 idles at 1.30 V. It is listed in `signoff/pending` and
in the failure notes. The follower keeps at least 280 mV (ff_hot_1v62). The
servo's phase at 10 Hz and zero ambient reads -68 to -72 deg at ff_hot_rchigh and
ff_hot_1v62 (-88 to -90 deg elsewhere); its sign row, taken at 10 uA, is met.

## Mismatch (`make mc`)

200 samples of `ac` and 30 of `servo` at tt, seeds 1 to 200 and 1 to 30. The
30 samples of the `flicker` bench are not run: the bench is not built yet, and
`make mc` says so and fails at that step.

| figure | nominal | mean | sigma | least | greatest | samples |
|---|---|---|---|---|---|---|
| Zt at 1 MHz | 100.47 dBOhm | 100.47 | 0.074 | 100.20 | 100.65 | 200 |
| upper corner | 44.5 MHz | 43.9 | 4.6 | 28.9 | 56.8 | 200 |
| lower corner | 2.20 kHz | 2.22 | 0.17 | 1.87 | 3.00 | 200 |
| d1 (servo offset) | 1.229 V | 1.232 | 0.069 | 1.056 | 1.422 | 200 |
| d1, seeds 1-30 | 1.229 V | 1.231 | 0.070 | 1.096 | 1.388 | 30 |
| servo PM, 0-10 uA | 83.7 deg | 83.7 | 1.8 | 79.9 | 86.8 | 30 |
| servo PM, 20 uA | 82.6 deg | 82.7 | 2.0 | 78.0 | 86.2 | 30 |
| servo crossover, 20 uA | 672 Hz | 712 | 263 | 309 | 1303 | 30 |

The transimpedance row holds over all 200 samples. d1 spreads -173 to +193 mV
about its nominal level, far beyond the 50 mV offset that the revised servo must
meet. The upper corner falls as d1 rises (correlation -0.77 over the 200
samples), most likely because a higher d1 leaves M3 less room and the input
stage less gain. At 20 uA the servo's crossover spreads over a factor of four;
its highest, 1.3 kHz, is 0.54 of the nominal f_L (2.4 kHz at tt).
