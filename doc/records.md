# Records of the Verilog-A model

`make records` (outside CI) runs the bench `records` of `recorded/tia_outside.toml`
at tt: `model/records.py` builds the model's parameters from block simulations
of the netlists under test (as the CI bench `model` does: the core extracted
from its layout, the other blocks schematics), then runs `model/tia.va` under
each stimulus of `benches/model/`. In the same run the transistors' benches
`flicker` and `linearity` run at tt for the comparison. Figures below are from
that run (2026-12-22, with Cb and the wake presets of the final design); "model" marks the model's, "transistors" the
whole receiver's (extracted core, other blocks schematics).

Pulse transimpedance is read as in the flicker bench: each pulse's step on a
sloped local baseline. Room is to the model's soft limits (d1 between the edges
of M4's and M3's saturation, x above the edge of M5's cascode), taken at the
zero-ambient operating point.

## One second of pulses under lamp flicker (model)

0.5 uA x 1 us pulses at 100 Hz from 50 ms to 1.04 s, on 10 uA of ambient with
1 uA peak of flicker (`benches/model/stim_flicker_1s.inc`).

| flicker | pulses | Zt least to greatest (dBOhm) | d1 peak to peak (mV) | x peak to peak (mV) | least room at d1 / x (mV) |
|---|---|---|---|---|---|
| 120 Hz | 100 | 100.490 to 100.491 | 219 | 181 | 230 / 505 |
| 100 Hz (pulses locked to the flicker) | 100 | 100.490 | 180 | 149 | 251 / 523 |

Every pulse of the second reads within 0.001 dB of the others: the servo keeps
d1 and x far inside their room, and what the flicker leaves at `out` is a slow
baseline that the local baseline removes. The swings are mostly the pulses'
own (a 0.5 uA pulse moves d1 by about 160 mV for tens of microseconds).

## The flicker bench's case: model against transistors (tt)

The transistors' `flicker` bench stimulus (`benches/flicker_stimulus.inc`: 10 uA
with 1 uA of 120 Hz, groups of a 0.5 uA pulse and the train's 0.1, 0.3 and 1 uA
pulses every 500 us over two flicker periods) on both.

| figure | model | transistors | difference |
|---|---|---|---|
| least pulse Zt (136 pulses) | 100.443 dBOhm | 100.405 dBOhm | +0.038 dB |
| greatest pulse Zt | 100.491 dBOhm | 100.508 dBOhm | -0.017 dB |
| d1 peak to peak | 507 mV | 516 mV | -9 mV (-1.7 %) |
| x peak to peak | 428 mV | 438 mV | -10 mV (-2.2 %) |

The model follows the transistors within 0.04 dB on every pulse and within
2.2 % on the swings. Its least room at d1 (73 mV) is not the transistors' figure
(80 mV at M3): the model's limits are fixed at the zero-ambient operating
point's V_DSAT, while the flicker bench reads each device's V_DSAT as it moves.

## Linearity (zero ambient)

1 us pulses of 0.1 to 5 uA (model: one record, pulses 500 us apart; transistors:
bench linearity, one pulse a run). Transimpedance in dBOhm.

| pulse | model | transistors | difference (dB) |
|---|---|---|---|
| 0.1 uA | 100.493 | 100.462 | +0.031 |
| 1 uA | 100.493 | 100.522 | -0.029 |
| 2 uA | 100.493 | 100.536 | -0.043 |
| 2.5 uA | 99.696 | 99.717 | -0.021 |
| 3 uA | 98.112 | 98.133 | -0.021 |
| 4 uA | 95.613 | 95.635 | -0.022 |
| 5 uA | 93.675 | 93.697 | -0.022 |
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
| pulse Zt, least to greatest | 100.488 to 100.493 dBOhm |
| d1 peak to peak (pulses included) | 197 mV |
| least room at d1 / x | 241 / 516 mV |

The type-2 servo follows the ramp with no standing error at d1; the pulses read
the same from 0 to 20 uA.

## What the model leaves out

- Noise: ngspice devices are silent in transient and the model has no noise
  sources; noise figures are from .noise on the transistors (`doc/datasheet.md`).
- The V->I's conductance and pole come from the zero-ambient operating point;
  the conductance grows with the sink current by a square law fitted to a step of
  d1 on amb_sink alone, and the pole with it.
- `en`, the start-up and the wake presets: the model is always on, so the
  wake-up rows (bench `step`) are the transistors' only.
- The soft limits are fixed at the zero-ambient operating point (see the room
  above).
