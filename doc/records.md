# Records of the Verilog-A model

`make records` (outside CI) runs the bench `records` of `recorded/tia_outside.toml`
at tt: `model/records.py` builds the model's parameters from block simulations
of the netlists under test (as the CI bench `model` does: the core extracted
from its layout, the other blocks schematics), then runs `model/tia.va` under
each stimulus of `benches/model/`, and runs the flicker bench's own deck on the
transistors for the pulse-by-pulse comparison. In the same run the
transistors' benches `flicker` and `linearity` run at tt. Figures below are from
that run (2026-12-22, the design before the gain settings), "model" marking the
model's, "transistors" the whole receiver's (extracted core, other blocks
schematics).

Pulse transimpedance is read as in the flicker bench: each pulse's step on a
sloped local baseline. Room is to the model's soft limits (d1 between the edges
of M4's and M3's saturation, x above the edge of M5's cascode), taken at the
zero-ambient operating point. d1's flicker component is a sine at the flicker
frequency fitted to d1's level just before each pulse (its mean over the 2 us
that the pulse reader takes as baseline), so that the pulses' own swing does not
count.

## One second of pulses under lamp flicker (model)

0.5 uA x 1 us pulses at 100 Hz from 50 ms to 1.04 s, on 10 uA of ambient with
1 uA peak of flicker (`benches/model/stim_flicker_1s.inc`).

| flicker | pulses | Zt least to greatest (dBOhm) | d1 flicker component (mV) | d1 / x peak to peak (mV) | least room at d1 / x (mV) |
|---|---|---|---|---|---|
| 120 Hz | 100 | 100.495 to 100.497 | 24.1 | 226 / 187 | 227 / 502 |
| 100 Hz (pulses locked to the flicker) | 100 | 100.495 | - | 182 / 150 | 250 / 523 |

Every pulse of the second reads within 0.003 dB of the others. With pulses
locked to a 100 Hz flicker every pulse meets the same phase, so d1's component
cannot be read from them. The peak-to-peak swings are mostly the pulses' own (a
0.5 uA pulse moves d1 by about 160 mV for tens of microseconds).

## The flicker bench's case: model against transistors (tt)

The transistors' `flicker` bench stimulus (`benches/flicker_stimulus.inc`: 10 uA
with 1 uA of 120 Hz, groups of a 0.5 uA pulse and the train's 0.1, 0.3 and 1 uA
pulses every 500 us over two flicker periods) on both; each of the 136 pulses
is compared with the same pulse on the transistors.

| pulse | model (dBOhm) | transistors (dBOhm) | model minus transistors, pulse by pulse (dB) |
|---|---|---|---|
| 0.1 uA (34) | 100.467 to 100.481 | 100.404 to 100.432 | +0.041 to +0.070, mean +0.055 |
| 0.3 uA (34) | 100.492 to 100.494 | 100.444 to 100.462 | +0.030 to +0.049, mean +0.040 |
| 0.5 uA (34) | 100.495 to 100.497 | 100.470 to 100.486 | +0.009 to +0.026, mean +0.017 |
| 1 uA (34) | 100.492 to 100.495 | 100.495 to 100.508 | -0.014 to +0.000, mean -0.007 |
| all 136 | 100.467 to 100.497 | 100.404 to 100.508 | -0.014 to +0.070, mean +0.026 |

| figure | model | transistors | difference |
|---|---|---|---|
| d1's 120 Hz component before each pulse | 28.2 mV | 27.4 mV | +2.6 %, phase +0.1 deg |
| d1 peak to peak (pulses included) | 506 mV | 516 mV | -10 mV |

Pulse by pulse the model reads within 0.07 dB of the transistors; most of the
difference is a level that depends on the pulse's size (+0.055 dB at 0.1 uA,
-0.007 dB at 1 uA), as in the linearity record below, where the transistors
rise by 0.07 dB from 0.1 to 2 uA and the model is flat; across the flicker's
phases each size varies by 0.03 dB in the model and 0.01-0.02 dB in the
transistors. The servo's hold on d1 at 120 Hz agrees within 3 %. It agrees
since the V->I's conductance is read at 10 uA (36.5 uS at tt, 2.2x the 16.9 uS
at zero ambient): the model as first tuned fitted the square law to a step of
d1, had 42.5 uS there, and read d1's component at 21.8 mV, 20 % low. The model's least
room at d1 (83 mV) is not the transistors' figure (80 mV at M3): the model's
limits are fixed at the zero-ambient operating point's V_DSAT, while the flicker
bench reads each device's V_DSAT as it moves.

## Linearity (zero ambient)

1 us pulses of 0.1 to 5 uA (model: one record, pulses 500 us apart; transistors:
bench linearity, one pulse a run). Transimpedance in dBOhm.

| pulse | model | transistors | difference (dB) |
|---|---|---|---|
| 0.1 uA | 100.492 | 100.462 | +0.030 |
| 1 uA | 100.491 | 100.522 | -0.031 |
| 2 uA | 100.488 | 100.536 | -0.048 |
| 2.5 uA | 99.696 | 99.717 | -0.021 |
| 3 uA | 98.111 | 98.133 | -0.022 |
| 4 uA | 95.612 | 95.635 | -0.023 |
| 5 uA | 93.674 | 93.697 | -0.023 |
| 1 dB point | 2.564 uA | 2.580 uA | -0.6 % |

Above about 2 uA the follower M2 runs out of current (G times the pulse against
its 11.7 uA); the model's soft limit on M2's current carries that, and the
compression agrees within 0.05 dB. Below it the model is flat, while the
transistors rise by 0.07 dB from 0.1 to 2 uA.

## Ambient ramp (model)

Ambient 0 -> 20 uA at 0.25 uA/ms (1 to 81 ms), held to 101 ms, with a 0.5 uA
pulse every 1 ms (`benches/model/stim_ramp.inc`), 100 pulses.

| figure | value |
|---|---|
| pulse Zt, least to greatest | 100.491 to 100.500 dBOhm |
| d1 peak to peak (pulses included) | 199 mV |
| least room at d1 / x | 240 / 516 mV |

The type-2 servo follows the ramp with no standing error at d1; the pulses read
the same from 0 to 20 uA.

## What the model leaves out

- Noise: ngspice devices are silent in transient and the model has no noise
  sources; noise figures are from .noise on the transistors (`doc/datasheet.md`).
- The V->I's conductance and pole come from the zero-ambient operating point;
  the conductance grows with the sink current by a square law through its
  conductance at 10 uA (amb_sink alone, settled there), and the pole with it.
- The windows' drive is read from the sink's ramp with d1 held 0.25 V out, as
  the model was first tuned: for the lower window at tt that is 3.5x under its
  drive when fully open. With the full drive the model's flicker-bench record
  swings between its windows after the 1 uA pulses, while the transistors'
  does not (`doc/failures.md`, 55).
- `en`, the start-up and the wake presets: the model is always on, so the
  wake-up rows (bench `step`) are the transistors' only.
- The soft limits are fixed at the zero-ambient operating point (see the room
  above).
