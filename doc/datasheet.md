# Datasheet: tia, photodiode receiver (SKY130)

Unless a section names another run, every figure here comes from the last whole
run of `signoff run signoff/tia.toml` (2026-12-22). In that run the core
`tia_core` is extracted from its layout (Magic, capacitance only) and the other
four blocks are schematics with junction areas and estimated wire loads; the
Verilog-A model (`model/tia.va`) takes its parameters from block simulations of
those netlists at each corner (bench `model`). Corners: tt 1.8 V 27 C; ss_cold
1.62 V 0 C and ss_hot 1.62 V 70 C (res, cap high); ff_cold 1.98 V 0 C and ff_hot
1.98 V 70 C (res, cap low). The plots are made by `make plots` from the tt runs
of that run. A figure marked "model" comes from the model, one marked
"schematic core" from a run with the core as its schematic.

## Pins

| pin | function |
|---|---|
| vdd, vss | 1.62-1.98 V supply |
| en | high = on; low stops the reference, pulls every gate line off, parks the servo at zero sink and clamps `in` to vss; after it rises, and after supply-good rises, timers preset the servo's integrators and g2 for 0.06-0.19 ms; g2's preset lies below its working level (Ambient servo, Wake) |
| gain1-gain4 | gain setting, thermometer code: none high 25 kOhm, gain1 50, gain1-2 100, gain1-3 200, all four 500 kOhm (Gain settings); CMOS inputs, no static current: with `en` low the whole receiver draws 0.01 uA at tt and at most 0.52 uA (ff_hot, leakage) at 500 and at 25 kOhm (bench `enoff`, own rows at most 1 uA) |
| in | photodiode anode (cathode at vdd); photocurrent flows into `in` |
| out | to the ADC's 2 pF sampling capacitor |

## Main figures (extracted core)

| figure | tt | range over the five corners | bench |
|---|---|---|---|
| transimpedance at 1 MHz (100 kOhm setting) | 100.4 dBOhm | 99.4 (ff_cold) to 101.3 (ss_hot) | ac |
| transimpedance, 30 mismatch samples at tt | 100.3 to 100.6 dBOhm | - | ac |
| upper -3 dB corner | 16.5 MHz | 12.9 (ss_cold) to 20.5 | ac |
| lower -3 dB corner | 4.5 kHz | 2.8 (ss_cold) to 7.4 (ff_hot) | ac |
| input noise, RMS 100 kHz-10 MHz, no ambient | 0.821 pA/rtHz | 0.786 to 0.903 (ss_hot) | noise |
| input noise with 10 uA ambient, photocurrent shot noise excluded | 2.25 pA/rtHz | 2.01 to 2.64 (ff_hot) | noise |
| noise at out, RMS 1 kHz-1 GHz, no ambient | 0.97 mV | 0.79 to 1.17 (ff_hot) | noise |
| single-sample SNR of a 0.5 uA x 1 us pulse (step over the noise at out) | 34.6 dB | - | pulse, noise |
| Zt shift at 10 uA ambient | -0.007 dB | -0.019 to -0.003 | ambient |
| ambient photocurrent taken by the servo (DC; step and flicker benches run to 20 uA) | 0 to 20 uA | all corners; sink peak 20.5-21.0 uA in a 0 -> 20 -> 0 uA step | step, ambient |
| feedback loop: phase margin, worst crossing | 64.8 deg | 61.9 (ff_hot) to 66.8 | loop |
| feedback loop: unity crossing f_c | 26.1 MHz | 19.4 (ss_cold) to 32.6 | loop |
| feedback loop: low crossing f_L | 8.0 kHz | 5.2 (ss_cold) to 12.9 | loop |
| d1 pole | 71 MHz | 61 (ss_hot) to 84 | loop |
| servo phase margin, 0-10 uA | 66.5 deg | 63.6 (ff_hot) to 67.1 | servo |
| servo phase margin, 20 uA | 71.8 deg | 65.8 (ff_hot) to 76.7 | servo |
| servo crossover at 0 / 20 uA | 5.9 / 13.5 kHz | 3.3 (ss_cold) to 23.0 kHz (ff_hot, 20 uA) | servo |
| servo offset, d1 minus its target, 30 samples at tt | -16.8 to +15.8 mV | - | offset |
| \|V(d1)/I\| at 120 Hz, 10 uA | 87.5 dBOhm | 80.2 (ff_hot) to 94.8 (ss_cold) | ambient |
| pulse, 0.5 uA x 1 us | 100.4 dBOhm | 99.3 to 101.3 | pulse |
| pulse train on 10 uA (0.1, 0.3, 1 uA) | 100.36 to 100.43 dBOhm | 99.29 to 101.3 (locked rows at tt only) | train |
| pulses on 10 uA with 1 uA of 120 Hz flicker | 100.32 to 100.42 dBOhm | 99.20 to 101.32 | flicker |
| supply current, zero ambient | 505 uA | 403 (ss_cold) to 673 (ff_hot) | supply |
| reference current | 5.03 uA | 4.07 (ss_cold) to 6.63 (ff_hot) | startup |
| reference settling after a 10 us ramp, a 1 ms ramp, an en edge | under 0.01 % error from 20 us on | all corners | startup |
| wake-up at the 100 kOhm setting after a 10 us supply ramp, en tied high (0.5 uA pulses within 1 dB, d1 within 50 mV), 0 / 20 uA | 0.42 / 0.46 ms | 0.30 to 0.59 / 0.29 to 0.78 ms (ss_cold) | wake |
| wake-up at 100 kOhm after the end of a 1 ms supply ramp, 0 / 20 uA | 0.29 / 0.31 ms | 0.10 to 0.29 / 0.004 to 0.69 ms (ss_cold) | wake |
| wake-up at 100 kOhm after an en edge in 20 uA | 0.46 ms | 0.29 (ff_hot) to 0.75 ms (ss_cold) | step |
| supply-good: rising trip, hysteresis | 1.28 V, 83 mV | 1.23 to 1.32 V, 68 to 107 mV | wake |
| en low, 10 uA of light: V(in) | 24 mV | 18 to 34 mV | ambient |
| model: transimpedance at 1 MHz | 100.48 dBOhm | 99.43 (ff_cold) to 101.36 (ss_hot) | model |
| model minus transistors at 1 MHz | +0.055 dB | +0.042 to +0.063 (ff_hot) | model |
| linear input range: 1 dB compression of a 1 us pulse | 2.12 uA | 1.70 (ss_cold) to 2.72 | linearity |
| core area (drawn) | 380.5 um x 349.9 um | - | tia_core layout |

The low crossing f_L of the feedback loop reads 5-13 kHz here because the
servo's own crossing (3-23 kHz) now lies above R_B's corner: below it the servo
is the loop. The lower -3 dB corner is a stretch row (at most 5 kHz); it is
missed at ff_cold and ff_hot, where the servo's loop gain is 14 dB above that at
ss_cold (`doc/failures.md`, 35). Where the servo hands over to the feedback loop
the response peaks by 1.5 dB at tt (1.0 to 2.2 dB over the corners, at
16-28 kHz), from the 62-72 deg margin of that low crossing.

![transimpedance](zt.png)
![input noise](noise.png)
![noise at out](noise_out.png)
![pulse](pulse.png)
![pulse train](train.png)

## Gain settings

Four thermometer pins switch C1's sections (pins in the table below); each pin
drives its own section through an inverter, a soft start and a ramped switch,
with no decoder. The 100 kOhm setting is the receiver of the main figures. From
the whole run named at the top (extracted core), benches `ac_gain`,
`noise_gain`, `loop_gain`, `pulse_gain` and `gain`; linear ranges from `make
gain-records` (tt, extracted core).

| setting | gain1-4 | Zt at 1 MHz minus 100 kOhm's (row +-0.5 dB) | upper corner, tt (worst) | noise 0.1-10 MHz, tt (worst) | loop margin, worst crossing | 1 dB point, 1 us (0.5 us) pulses, tt | settles after a change |
|---|---|---|---|---|---|---|---|
| 25 kOhm | 0000 | -11.92 dB (-12.16 to -11.66) | 14.3 MHz (12.3, ss_cold) | 1.53 pA/rtHz (1.68, ff_hot) | 62.3 deg (ff_hot) | 3.45 uA, gain rising (7.7 uA) | 11 us |
| 50 kOhm | 1000 | -6.16 dB (-6.25 to -6.06) | 15.2 MHz (11.5, ss_cold) | 1.00 (1.09, ff_hot) | 62.1 deg (ff_hot) | 3.70 uA (4.29 uA) | - |
| 100 kOhm | 1100 | 100.4 dBOhm (99.4 to 101.3) | 16.5 MHz (12.9, ss_cold) | 0.82 (0.90, ss_hot) | 61.9 deg (ff_hot) | 2.12 uA | 31-51 us |
| 200 kOhm | 1110 | +5.95 dB (5.89 to 6.01) | 11.2 MHz (8.5, ss_cold) | 0.79 (0.88, ss_hot) | 62.3 deg (ff_hot) | 1.07 uA | - |
| 500 kOhm | 1111 | +13.92 dB (13.84 to 13.99) | 5.3 MHz (4.0, ss_cold) | 0.78 (0.89, ss_hot) | 63.2 deg (ff_hot) | 0.42 uA | 31-51 us |

These linear ranges hold from the operating point. Until g2 has returned after
power-up or an `en` edge (seconds), the 25 and 50 kOhm settings compress much
earlier: 2 uA x 1 us pulses fail to read within 1 dB there, since x starts low
with g2 (Ambient servo, Wake) and a smaller charge pulls it to where the off
sections' plates join C1 (tt, extracted core, zero ambient, 0.5 ms after a 10 us
supply ramp: 5.4 dB high at 25 kOhm and 3.1 dB at 50 kOhm against the same
pulses from the operating point; a run outside CI that no bench of the project
repeats).

A code that is not a thermometer code gives a gain between its neighbours. From
the operating point, the test pulses (1.5 uA x 1 us and 3 uA x 0.5 us at 25
kOhm, 1 uA at 50, 0.25 uA at 200, 0.1 uA at 500 kOhm) read within 0.22 dB of
each setting's Zt at 1 MHz at every corner. The last column is the `gain` bench:
pulses every 20 us while the setting steps 100 -> 500 -> 25 -> 100 kOhm, from
the edge to the pulse after which every pulse reads within 1 dB. While a section
switches on, the charge it draws through the follower moves out1 by at most 0.45
of its room (ss_cold).

**C1 sections.** S1-S4 hold 10, 22, 44 and 138 units of 0.5 pF (S0, always on,
is empty), each spread over the one 13 x 17 array so that its centroid is the
array's. At 25 kOhm C1 is only parasitics: x's wiring, the off plates' 6 fF a
unit to substrate, the switches' junctions, 2.0-2.3 pF in the model bench's
block runs. The other settings are set four times above it, so G is ~6.6 at
100 kOhm and R2 is 20 kOhm. An off plate rests at x's DC level (1.07 V at tt)
through a PMOS whose well is on x, so that a 2 pC pulse (0.6 V on x) leaves it
clear of vss. A section turns on through a soft start, a copy of M5 sized to the
section (0.02-0.25 of I2), which empties its plate in ~20 us; the switch's gate
then ramps from ~25 nA into a 1.6 pF PMOS capacitor and closes ~30 us after the
edge. Past the rated charge the 25 kOhm setting's gain rises: from the operating
point, above ~3 uA x 1 us (3 pC) x falls far enough to turn the off sections on,
as planned for G1.

**Loop at 25 and 50 kOhm.** A plain cut of C1 would speed the follower's pole
2.6x (50 kOhm) and ~6x (25 kOhm), past the d1 pole. A series resistor R_s (6 and
24 kOhm of res_high_po) between M2's source and x holds 1/gm2 + R_s times C_x,
and so the crossing, where it is at 100 kOhm; M5 sinks at M2's source, so no DC
crosses R_s and out keeps its DC level at every setting. A PMOS with its well on
x shorts R_s from 100 kOhm up. Its analysis is in doc/design_review.rst (G-L).

**Input bias.** One R_B serves every setting: R_B, C2 and the servo set the low
end, and none of them follows C1. On the extracted core the lower corner is
within 3 % of the 100 kOhm setting's at every setting and corner (4.5 kHz at tt),
the peaking near the servo's hand-over is the same within 0.2 dB (1.5 dB at
20 kHz at tt, 1.0 at ss_cold, 2.1-2.2 at ff_hot, against Zt at 1 MHz), and the
servo's margin within 1 deg (63.6-67.2 deg at 25, 100 and 500 kOhm, tt and
ff_hot; bench `servo` with `--at setting`).

![Zt at each setting](zt_gain.png)

## Output band and whole-band noise

The feedback loop and the buffer alone give the receiver a 36-56 MHz upper
corner, four times what it needs, and one ADC sample sees all of that band. The
input-referred noise rises with frequency above 1 MHz (the amplifier's voltage
noise across the input capacitance), so most of the noise at `out` lies above
10 MHz. At tt without the band limit, `out` carried 2.76 mV rms over 1 kHz-1 GHz,
of which 0.37 mV lay below 10 MHz, 2.46 mV between 10 and 100 MHz and 1.19 mV
above.

The figures in this paragraph and the next come from the design before the gain
settings (R2 25 kOhm, G = 5); the table above is the final whole run's, where R2
is 20 kOhm and the corner 16.5 MHz at tt.

One pole therefore sits outside the loop, at out1. Cb is a cap_mim_m3_1 of
12.8 um x 12.8 um (340 fF at tt) in `out_buf`, from its input inp (out1) to vss.
R2 (25.1 kOhm at tt) and Cb with the ~55 fF already on out1 set a pole at 16 MHz,
three times below the 47 MHz that the loop and the buffer give, and the upper
corner falls to 15.5 MHz. At ss, R2 and the MIM are both at their high corner
(R2 Cb up 24-28 %) and the loop is slower, so the corner is least there
(12.6 MHz). Over 30 mismatch samples at tt it reads 14.7 to 15.9 MHz (`signoff sim`, before the
wake changes), and the
mid-band transimpedance 100.36 to 100.62 dBOhm. At the corner crossings outside
CI the corner is least at ff, 1.98 V, 70 C with res and cap high (11.7 MHz,
`doc/outside_ci.md`).

Cb lies outside the loop and far above its low crossing, so the loop's worst
margin, at its low crossing, is the same with and without Cb (63.9 deg at tt;
60.9 deg at ff_hot, `doc/failures.md`, 50, for how that crossing is read). Cb
also holds out1 still above its pole, so M2's gate-drain capacitance no longer
carries out1's swing back to g2: the loop's upper crossing moves from 32.1 to
34.0 MHz at tt and its margin from 73.4 to 74.9 deg. The plan asked for the
poles outside the loop at twice the closed-loop corner or more; Cb's pole is
deliberately below it (the review case R3-1 in `doc/design_review.rst`).

| corner | bw_upper (MHz) | zt_mid (dBOhm) | noise_in (pA/rtHz) | pm_tia (deg) | pulse (dBOhm) | noise at out, 1 kHz-1 GHz (mV rms) | the same at the input (nA rms) |
|---|---|---|---|---|---|---|---|
| tt | 16.5 | 100.43 | 0.821 | 64.8 | 100.41 | 0.97 | 9.3 |
| ss_cold | 12.9 | 100.97 | 0.818 | 66.8 | 100.98 | 0.79 | 7.1 |
| ss_hot | 13.5 | 101.31 | 0.903 | 65.1 | 101.31 | 1.01 | 8.7 |
| ff_cold | 20.4 | 99.37 | 0.786 | 63.7 | 99.34 | 0.96 | 10.4 |
| ff_hot | 20.5 | 99.69 | 0.875 | 61.9 | 99.65 | 1.17 | 12.1 |
| tt without Cb, before the gain settings | 45.3 | 100.53 | 0.860 | 63.8 | 100.49 | 2.76 | 26.0 |

The corner rows are from the whole run (benches ac, noise, loop and pulse;
extracted core, other blocks schematics). The row without Cb is from `signoff
sim signoff/tia.toml ac noise loop pulse --corner tt` with Cb taken out of
`out_buf` (2026-12-22, same views). The
input-referred figure is the noise at `out` divided by the mid-band
transimpedance, |Zt(1 MHz)| of the same noise run.

With Cb, the noise at `out` at tt is 0.35 mV below 10 MHz, 0.93 mV between 10
and 100 MHz and 0.24 mV above. The 10-100 MHz part still leads because one pole
turns the input noise that rises with frequency into a flat density at `out`
(about 125 nV/rtHz from 16 MHz to the loop's corner near 47 MHz), which only the
loop's own roll-off ends (`noise_out.png`). The own row noise_out_wb holds the
whole-band noise at `out` to at most 1.5 mV at every corner. The limit was set
from this design as its worst corner (1.22 mV, ff_hot) plus 23 %. The receiver
without Cb (2.76 mV) fails it.

The single-sample SNR of a 0.5 uA x 1 us pulse at tt is the pulse's output step
over the whole-band noise at `out`. The step is 52.9 mV (bench pulse, tt, the
mean over 0.7-1 us of the pulse less the mean over the microsecond before it).
The noise is 1.02 mV rms (bench noise, tt), so the SNR is 52, or 34.3 dB.
Without Cb it was 19, or 25.7 dB. ngspice devices are silent in transient, so
the pulse run carries no noise and the SNR is formed from .noise.

## What changed from the 1 GHz optical-reflectometry design, and why

The core is the capacitive-feedback TIA of "A design methodology for
programmable-gain low-noise TIA in CMOS", which sizes it for an optical
time-domain reflectometer on the paper's 180 nm CMOS process at 1.8 V. The
topology carries over (section 2): the cascoded common-source stage with 80 % of
its current in the gain-boost source M3, the follower, the C1/C2 divider, R2 at
the follower's drain and the PMOS pseudo-resistor at the follower's gate. What
the wrist changes is the signal: 1 us LED pulses of 0.1 to 1 uA from a
photodiode of about 2 pF, under up to 20 uA of ambient light with 120 Hz lamp
flicker, from a battery at 1.62 to 1.98 V. The paper's figures are from its own
schematic simulation; this design's are from the whole run named at the top
(extracted core), with the bench in brackets, unless the row names another source.

| item | paper (section) | this design | why |
|---|---|---|---|
| band | upper corner about 1.0 GHz (section 3, table 2, and section 4), lower cut-off 100 kHz (section 2) | 16.5 MHz at tt, 12.9 to 20.5 MHz over the corners, set by a pole at out1, and a lower corner of 4.5 kHz, 2.8 to 7.4 kHz (ac) | A 1 us pulse needs a settled top, which 10 MHz gives, and noise is counted over 100 kHz to 10 MHz. The lower corner sits far under the pulse, because a first-order corner at 5 kHz already droops a 1 us top by about 3 % |
| photodiode | C_T of 0.7 pF as designed, and 391 MHz estimated at 2 pF (section 3, table 3) | 2 pF bench model with 10 ns edges, cathode on vdd, and 0.821 pA/rtHz at tt (noise) against the paper's below 1.8 (section 3) | A wrist sensor needs a large-area diode. By eq. 11 the amplifier's voltage noise reaches the input through C_T + C2, so M1 is large and is still the largest share (0.57 of 0.81 pA/rtHz in the noise breakdown below, schematic core) |
| gain | 10 kOhm base (83/80 dBOhm in table 4), switched to 25-500 kOhm by C1 and R_bias,1 (sections 2 and 3, table 1) | 100.4 dBOhm at 1 MHz at the 100 kOhm setting, 99.3 to 101.3 (ac), and 25, 50, 200 and 500 kOhm by four C1 sections of 0.5 pF units (ac_gain); R_B is not switched | A low LED current saves the battery, and at 100 dBOhm a 0.5 uA pulse still reaches the ADC as 50 mV. The paper's C1 cuts would move the loop's crossing 6x at 25 kOhm past the d1 pole, so the low settings add a series resistor at the follower's source instead (Gain settings). R_B here sets only the low end, which does not follow C1, so one value serves every setting |
| input bias | R_bias,1 a 16 kOhm resistor at 10 kOhm gain, transistors at the higher gains (sections 2 and 3, table 1) | R_B, a res_high_po of about 0.6 MOhm from V_b1 (amb_sink schematic), with 0.16 pA/rtHz of the noise (noise breakdown, schematic core) and the loop's low crossing f_L at 8.0 kHz (loop) | R_B's noise enters the input undivided, and 16 kOhm alone would make 1.0 pA/rtHz, the whole budget. The large R_B also puts the low corner in the kHz range |
| ambient | dark current only, taken by a transistor pair at M1's gate after earlier designs (section 2) | type-2 servo sinking up to 20 uA, Zt shift of -0.007 dB at 10 uA (ambient), and pulses on 1 uA of 120 Hz flicker at 100.3-100.4 dBOhm at tt, 99.2-101.3 over the corners (flicker) | Through R_B, 20 uA would need 12 V. Ambient is 40 times the 0.5 uA pulse and moves at 120 Hz, so the sink must follow it (\|G_s(120 Hz)\| is 42 uS at tt and 18 uS at ss_cold, ambient) |
| current | 11.7 mA, 21 mW from 1.8 V (abstract, sections 3 and 4) | 505 uA at tt and 1.8 V, 403 to 673 uA over the corners (supply) | The receiver runs from a battery (at most 600 uA at tt), and a band of tens of MHz needs far less current than 1 GHz. The headroom is budgeted at 1.62 V, the low end of the supply |
| output | a buffer with 1/gm = 50 Ohm for 50 Ohm loads (section 2) | source follower with a cascoded sink into the ADC's 2 pF, with 808 mV of V_DS - V_DSAT and 535 mV of sink room at tt, 238 mV at ss_hot (ac), and a band-limiting pole at out1 (Cb, 340 fF with R2: 16.5 MHz at tt, next section) | The ADC is on chip, so there is no line to match, only 2 pF to charge |


## Ambient servo

The servo holds d1 at its target vt = vdd - 0.6 V by sinking the ambient
photocurrent at `in`. Below the feedback loop's low crossing it is the
receiver's only feedback, so it is a type-2 loop: the error (d1 - vt)/4 drives
OTA1 into R_z1 and C_z1 (60 pF), whose zero sits on f_L and follows it over the
resistor and capacitor corners because R_z1 and R_B are both res_high_po and
C_z1 and C2 both MIM. A follower and a 9:1 divider pass (v1 - vth)/10 to OTA2,
which drives R_z2 and C_z2 (100 pF, zero near 0.9 kHz). A PMOS V->I, degenerated
and biased with an offset current so that its gain holds from zero to 20 uA,
drives the sink through a 1:1 mirror. Both OTAs run at 27-64 nA tails (no servo
branch under 10 nA). For large steps, two window pairs that are dead inside
d1's room (+0.13 V, -0.18 V) drive C_z2, with a tenth of their current into v2
so that this path shares the servo's zero, and hold the first integrator while
they are open; c1 is also clamped about a copy of the target. The upper window
drives three times the lower one's current: a lower window as strong overshoots
d1 into M3's edge after each 1 uA pulse under flicker (`doc/failures.md`, 51).

Wake. While `en` is low nothing is biased, d1 and g2 sit at vdd, and c1 rests
wherever leakage leaves it. C_z1 and C_z2 return to vdd, the rail their nodes
work nearest, so a power-up starts them near their levels. Supply-good, in
bias_dist, compares the current of the PMOS gate lines with 0.8 of the NMOS
lines' (the PMOS lines reach theirs last, near 1.3 V at every corner); it rises
at 1.23-1.32 V and falls again 68-107 mV lower (wake bench, extracted core).
Each rising edge of supply-good, and `en` rising, restart three timers (a nA
copy of the bias into a MIM, then two inverters) that preset, for a short time,
c2 and v2 at a replica of the V->I at its offset current (the zero-sink edge),
c1 at vtc = vth - 30 mV, where it rests at 10 uA, and, in bias_dist, g2 at d1 +
V_SG of an lvt PMOS follower of d1 through a transmission gate, which leaves Cc
short of its working charge, so g2, and x with it, start low and return through
the pseudo-resistor over seconds. The restart is a short pulse on the edge, not
a level, so the operating point sees the timers run out; a dip of the supply
below the falling trip runs them again when it returns. Measured lengths (wake
bench, five corners, extracted core): 76-119 us (c2, v2), 122-189 us (c1) and
58-89 us (g2) from the end of a 10 us ramp. A supply step of +0.1 V at zero
ambient recovers (pulses within 1 dB, d1 within 50 mV) in 0.06-0.14 ms. The
follower, the replica and the timers draw no current in operation or with `en`
low.

| figure | tt | worst corner |
|---|---|---|
| \|G_s(120 Hz)\| at 10 uA (from \|V(d1)/I\|) | 42 uS | 18 uS (ss_cold) |
| d1 swing for 1 uA of 120 Hz flicker | 24 mV | 55 mV (ss_cold) |
| phase at 10 Hz, 10 uA, unwrapped from 1 Hz | -111 deg | -92 (ff_cold) to -126 deg (ss_cold) |
| sink peak in a 0 -> 20 -> 0 uA step | 20.7 uA | 21.1 uA (ff_hot) |
| recovery within 1 dB and 50 mV after 0 -> 20 uA, 100 us edge | 0.41 ms | 0.15 (ff_hot) to 0.71 ms (ss_hot) |
| recovery after 20 -> 0 uA | 0.40 ms | 0.19 (ff_hot) to 0.77 ms (ss_cold) |
| wake-up after an en edge in 20 uA | 0.37 ms | 0.26 (ff_hot) to 0.78 ms (ss_cold) |

The phase at 10 Hz is not -180 deg because both integrators leak below about
20 Hz (each OTA's DC gain is ~45 dB). The step rows (1 ms) are met at every
corner; the attempts that led here are in `doc/failures.md`, 37 and 51.

### Room at d1 (worst corner)

d1 idles at vt; M3 leaves saturation above it and M4/M1 below. The budget at the
corner with the least room under flicker, from the flicker bench (ff_cold) and
the offset run (tt, 30 samples):

| item | mV |
|---|---|
| flicker, 1 uA peak at 120 Hz (1 uA / \|G_s\|) | 10 (ff_cold), 55 at ss_cold |
| servo offset, worst of 30 samples | 17 |
| spread of the target itself over mismatch (it follows the bias current), sigma | 38 |
| ramp tracking error (a type-2 loop follows a ramp with no steady error) | 0 |
| least room left under flicker and pulses (flicker_room_d1) | 29 (ff_cold), 60 (ss_cold) |

A 0.5 uA pulse moves d1 by ~160 mV for ~50 us; the room above counts it. The
target's own spread is not covered: over 30 mismatch samples of the flicker
bench at tt, M3 comes within 20 mV of the edge of saturation at the flicker's
peaks in two (least room 2.5 mV, `make mc-flicker`, `doc/outside_ci.md`), and
every pulse still reads 100.2-100.6 dBOhm. The 0.25 uA/ms ramp of the design review (0 to 20 uA)
runs on the model only (`make records`, `doc/records.md`): d1 keeps 241 mV of room
and every pulse reads 100.49 dBOhm at tt (model).

The record of the flicker bench at tt is plotted below over its window (2 to
18.7 ms, 34 groups of the 0.5 uA pulse and the train), with `out` above and d1
below (whole run, bench flicker, tt); its pulses read 100.40 to 100.51 dBOhm. `out`
keeps its level between the groups while the flicker runs. d1 carries what the
servo leaves of the flicker, under the swing of the pulses themselves (516 mV
peak to peak over the window, pulses included), and M3 keeps at least 80 mV of
room.

![pulses under flicker](flicker.png)

## Noise breakdown (bench noise, RMS density over 100 kHz-10 MHz, zero ambient)

From ngspice's integrated-noise listing (`nc_*` figures, those of 0.05 pA/rtHz or
more) of `signoff sim signoff/tia.toml noise --corner tt,ss_hot --schematic`
(2026-12-22, the final design at 100 kOhm): the core as its schematic (schematic
core), because extraction renumbers the core's devices. Totals there are 0.809
(tt) and 0.886 (ss_hot) against 0.821 and 0.903 with the extracted core.

| source | tt | ss_hot |
|---|---|---|
| M1, input device (thermal and flicker) | 0.57 | 0.67 |
| M5, x sink | 0.30 | 0.31 |
| Ms, ambient sink at idle current | 0.22 | 0.24 |
| R2 (divided by G) | 0.17 | 0.17 |
| R_B, input bias | 0.16 | 0.16 |
| M3, gain-boost source | 0.16 | 0.19 |
| cgm_ref M1 (reaches the input through the reference-derived lines) | 0.15 | 0.13 |
| Msw2, the 100 kOhm section's switch (its channel in series with 9 pF of C1) | 0.08 | 0.11 |
| M2, follower | 0.07 | 0.08 |
| servo loop: the printed amb_sink devices but Ms, R_B and R_B's bias diode Mb1 (OTA2's pair and mirror, R_z2), root sum of squares | 0.16 | 0.12 |
| total | 0.81 | 0.89 |

The servo's own share is above the plan's 0.1 pA/rtHz target: OTA2's noise
current flows in R_z2, and the pole at v2 (~60 kHz) is as low as the fast
corners' phase margin allows. A lone R2 (res_high_po_0p35, L = 24.3 um, the noise
bench's own check resistor) makes
the same thermal noise as an ideal resistor of its measured value in every
corner (ratio 1.000, F10).

## Operating point and room (bench ac, tt)

in 0.64 V, d1 1.19 V, x 1.07 V, out1 1.53 V. V_DS - V_DSAT: follower M2 390 mV,
buffer 854 mV; out above the buffer sink's two V_DSAT by 489 mV (184 mV at
ss_hot, the least). Over the pulse train M5 keeps at least 52 mV (ff_cold) and
its cascode 186 mV (ss_hot) (F3); under flicker with the train, the least room
at x is 52 mV (ss_cold). The core's rooms are taken from net voltages and the
V_DSAT of bench replicas (same model, W, L, nf, terminals copied by VCVS;
`benches/core_replicas.inc`), so that they read on the extracted core; on the
schematic at tt they agree with the devices' own probes within 1 mV.

## Supply rejection

Bench psrr, zero ambient, an AC source on vdd and two receivers: one with the
photodiode's cathode on vdd as in use, one with it on a quiet source at the same
DC level. PSRR here is 20 log10 |v(vdd)/v(out)|, so 0 dB means `out` follows the
supply one to one and a negative figure means it moves more than the supply.
From `signoff sim signoff/tia.toml psrr` at the five corners (2026-12-22, 100 kOhm
setting, extracted core of the final unit counts, other blocks schematic), tt with
the range over the corners:

| frequency | cathode on vdd | cathode on a quiet node |
|---|---|---|
| 1 kHz | 0.50 dB (0.32 to 0.71) | 0.50 dB (0.32 to 0.71) |
| 100 kHz | 0.86 dB (0.70 to 1.05) | 0.99 dB (0.80 to 1.21) |
| 1 MHz | -3.83 dB (-4.34 to -3.28) | 0.54 dB (0.37 to 0.72) |
| 10 MHz | -20.6 dB (-20.9 to -20.0) | -0.99 dB (-0.99 to -0.79) |

R2 hangs from vdd and vg2 follows it, so `out` follows the supply below 1 MHz
whatever the photodiode does. At tt, 1 mV of supply ripple below 100 kHz reads as
about 9 nA of photocurrent. With the cathode on vdd, the photodiode's 2 pF turns
the ripple into input current that rises with frequency (12.6 uA/V at 1 MHz),
which the receiver amplifies like a signal. A pseudo-differential output is the
planned remedy.

## Linear input range

Bench linearity, zero ambient, 100 kOhm setting: one 1 us pulse a run, 0.1 to
6 uA. The transimpedance of each pulse is taken as in the pulse bench, and the
1 dB point is where it has moved 1 dB from that of the 0.1 uA pulse
(interpolated linearly in amplitude). From `signoff sim signoff/tia.toml
linearity` at the five corners (2026-12-22, extracted core, other blocks
schematics), in dBOhm:

| corner | 0.1 uA | 2 uA | 3 uA | 5 uA | 1 dB point |
|---|---|---|---|---|---|
| tt | 100.35 | 99.82 | 96.30 | 91.86 | 2.12 uA |
| ss_cold | 100.92 | 98.78 | 95.25 | 90.82 | 1.70 uA |
| ss_hot | 101.26 | 100.90 | 97.58 | 93.14 | 2.18 uA |
| ff_cold | 99.27 | 98.95 | 95.43 | 90.99 | 2.17 uA |
| ff_hot | 99.60 | 99.42 | 97.72 | 93.28 | 2.72 uA |

The follower M2 carries G times the pulse out of R2, so the range ends near
I2/G, where M2 runs out of current; with G at ~6.6 it is ~20 % narrower than the
first cut's (2.58 uA at tt with G = 5). The other settings' ranges are in Gain
settings. Recovery from larger pulses is in `doc/outside_ci.md`.

## Drawn core

From `signoff run signoff/tia_core.toml` (2026-12-22): DRC clean in KLayout's
deck and in Magic's full rules, LVS matched (280 devices), and zt_core met on the
extracted core at the five corners.

| figure | value |
|---|---|
| area | 380.5 um x 349.9 um (0.133 mm2) |
| capacitor array | 221 MIM units of 15.65 um in 13 x 17 (C2: 7, C1: S1 10, S2 22, S3 44, S4 138) in a ring of dummies |
| extracted wiring capacitance, all nets | 9.34 pF; 5.37 pF of it is Magic counting each MIM's metal4 over its own metal3 (~23.6 fF a unit, 218 fF under Cc), which the capm plate shields in silicon, so the real wiring is ~3.97 pF |
| capacitance to vss of the plate nets p1-p4 and of x | 116, 148, 250, 793 and 400 fF |

C1 and C2 grow alike under that overlap, so their ratio and the gain hold. The
array and the gain devices take most of the area; the devices of the 100 kOhm
receiver fit in one column to its right.

![layout](layout.png)

## Verilog-A model (`model/tia.va`)

A behavioural model of the whole receiver for records too long for the
transistors, compiled by OpenVAF (continuous-time constructs only). It holds:

- the signal path as a network: `in` (its own capacitance, C2 to x, the input
  bias R_B as a conductance, the servo's sink), the amplifier gm1 into d1 (g_d1,
  C_d1: the d1 pole), Cc and the pseudo-resistor at g2, the follower M2 into
  C1 + C2 at x, R2 and C_o1 at out1 (the band-limiting pole with Cb) and the
  buffer's gain and pole, so that mid-band Zt = (1 + C1/C2) R2 eta Ab;
- both bias high-passes from internal nodes (R_B at the input; Cc with the
  pseudo-resistor);
- the type-2 servo as built: OTA1 (with its mirror's pole and tail) into
  R_z1 C_z1, the clamp on c1, OTA2 into R_z2 C_z2 and C_p, the V->I with its
  conductance at 10 uA and pole, and the window path (threshold, width and
  bleed fitted to each window's DC transfer, lag, drive into C_z2 and the share
  into v2, read from each window's mirror: ~0.21 of the upper window's output
  and ~0.13 of the lower's, not the tenth the first cut planned, and the hold
  of OTA1); each servo stage keeps its sign, checked from its phase at 10 Hz;
- soft limits: d1 between the edges of M4's and M3's saturation, x above M5's
  cascode's edge, M2's current never below zero (out1 at vdd) and the sink never
  below its idle current.

Its parameters come from the bench `model` (`model/extract.py`), a command
bench that runs at every corner on the netlists under test: the whole receiver's
operating point, soft limits (net voltages and bench replicas) and Zt; then each
block alone with its ports held at that operating point (five copies of the
core, each driving one port, and the core again at each gain setting for its C1
and follower; out_buf; bias_dist at g2; amb_sink for its stages, its input
admittance, a copy settled at 10 uA for the V->I, a DC sweep of d1 for the
windows and two steps of d1 for their drive and lag), with the top level's wire
loads. It prints `zt_1meg_dbohm` and `zt_err_db` (rows model_zt and
model_agree), its upper corner (row model_bw_upper), Zt at every setting and its
error against the transistors at 25 and 500 kOhm (rows model_agree_25k,
model_agree_500k), and every parameter; a stage of the wrong sign or a fit off by
more than 1 dB stops it. Whole run: the model reads 99.43 (ff_cold) to 101.36
dBOhm (ss_hot) at 1 MHz, +0.042 to +0.063 dB from the transistors, within 0.08 dB
at 25 and 500 kOhm, and its upper corner is 4-7 % above theirs (table below;
before the gain settings it was within 1.3 %, since the model's follower and C1
are now read per setting).

The planted circuit faults that move the model: `band_limit_cap_slip.patch`
draws Cb for 3.4 pF in place of 0.34 pF; the whole run's faults check finds both
bw_upper (transistors) and model_bw_upper (the model reads the larger
capacitance at out1 through its block simulation of out_buf) failing, at a
2.0-2.7 MHz corner. `section_unit_short.patch` leaves S2 of C1 one unit short;
on a patched copy at tt (`signoff sim signoff/tia.toml model ac_gain`) the
model's C1 at 100 kOhm reads 18.69 pF against 19.21 pF, one unit less, and its Zt
there 100.28 against 100.48 dBOhm, as the transistors move from 100.43 to 100.23;
the 25 kOhm ratio moves from -11.92 to -11.73 dB.

The model's long records (one second of pulses under 120 Hz and 100 Hz flicker,
a linearity sweep to 5 uA, an ambient ramp to 20 uA) and its comparison with the
transistors' flicker and linearity benches are in `doc/records.md`
(`make records`).

## Closed form against ngspice

<!-- closed-form tables: generated by tools/closed_form.py from the model bench; do not edit -->
Run: the last whole `signoff run signoff/tia.toml`. At each corner the `model` bench (model/extract.py) simulates each block alone at the whole receiver's operating point (the core extracted from its layout, the other blocks schematics), reads the operating-point gm, R and C, and evaluates the receiver in closed form: eq. 1 and 2 of "A design methodology for programmable-gain low-noise TIA in CMOS" (section 2), G = 1 + C1/C2 and Zt = G R2, times the loop's share T/(1+T) with T = T0 / ((1 + s/w_d1)(1 + s/w_x)), the out1 pole (R2 with C_o1) and the buffer's gain and pole. The ngspice figures are the whole receiver's, from the same bench and netlists; the model's are model/tia.va with the same parameters. Zt at 1 MHz; bandwidth is the upper -3 dB corner.

| corner | G | beta | T0 | f_d1 (MHz) | f_x (MHz) | f_out1 (MHz) | f_buf (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 6.166 | 0.521 | 15.7 | 90 | 2.00 | 20.1 | 191 |
| ss_cold | 6.091 | 0.549 | 15.6 | 82 | 1.45 | 16.5 | 173 |
| ss_hot | 6.100 | 0.551 | 17.1 | 77 | 1.70 | 16.0 | 180 |
| ff_cold | 6.243 | 0.489 | 14.5 | 106 | 2.42 | 25.8 | 205 |
| ff_hot | 6.243 | 0.490 | 15.6 | 100 | 2.59 | 24.9 | 216 |

| corner | Zt closed form (dBOhm) | Zt ngspice | error (dB) | bw closed form (MHz) | bw ngspice | error (%) | Zt model | error (dB) | bw model (MHz) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100.45 | 100.43 | +0.020 | 18.02 | 16.47 | +9.4 | 100.48 | +0.055 | 17.27 | +4.9 |
| ss_cold | 100.98 | 100.97 | +0.006 | 13.99 | 12.91 | +8.4 | 101.02 | +0.042 | 13.46 | +4.3 |
| ss_hot | 101.32 | 101.31 | +0.012 | 14.85 | 13.55 | +9.6 | 101.36 | +0.046 | 14.29 | +5.4 |
| ff_cold | 99.39 | 99.37 | +0.026 | 22.24 | 20.37 | +9.2 | 99.43 | +0.060 | 21.26 | +4.4 |
| ff_hot | 99.72 | 99.69 | +0.030 | 22.92 | 20.50 | +11.8 | 99.75 | +0.063 | 21.88 | +6.7 |
<!-- end of the generated closed-form tables -->

The closed form agrees with ngspice within 0.02 dB on the transimpedance and
places the upper corner 6-8 % high. It keeps one pole each for d1, x, out1 and the
buffer in a product; the model, which solves the same parameters as a network
(C2 between `in` and x, Cc and g2, the input's own capacitance), is 2-4 % high,
so about half of the closed form's error is that simplification. `make closed-form` rewrites these tables from the last
whole run.

## Known limits

- At ss_cold, some operating points on the way to 10-20 uA of ambient fail
  ngspice's gmin and source stepping before the next step converges. The
  benches reach every ambient level in steps of 1 uA or less from a solved
  point; the figures of those runs are in line with the other corners.
- Over mismatch the d1 target spreads with the bias current (sigma 38 mV), and
  M3's room at flicker peaks falls under 20 mV in two of 30 samples at tt
  (2.5 mV at worst; listed in `signoff/pending`).
- The model is a behavioural model for records: it agrees with the transistors
  within 0.1 dB at 1 MHz at every corner and at 25, 100 and 500 kOhm, and within
  4.4-6.8 % in bandwidth; on the flicker case at tt its pulses agree one by one
  within 0.07 dB and d1's 120 Hz component within 3 % (`doc/records.md`). Its
  V->I law goes through the V->I's conductance at 10 uA. Its window drive is the
  sink's, read from a ramp, which understates the lower window about 3.5x near
  its edge; the full drive makes the model's windows ring where the transistors
  do not (doc/failures.md, 57).
- At 25 kOhm C1 is the off sections' parasitic capacitance, which does not follow
  the MIM's corner, so the 25 kOhm ratio spreads 0.5 dB over the corners
  (-12.2 to -11.7 dB against -12.04 +- 0.5) and reads ~3 dB low on the
  schematic, which has no plate-to-substrate capacitance: it is judged on the
  extracted core only.
- A strong, long pulse at 25 kOhm (above ~3 pC, from the operating point: Gain
  settings) pulls x down far enough that the off sections' plates conduct and
  join C1 mid-pulse; the gain then rises (1 dB at 3.45 uA x 1 us).
- After power-up, after an `en` edge and after a 20 -> 0 uA ambient step the
  pseudo-resistor leaves g2, and x with it, low for seconds (~0.4 V after the
  step, x 0.52 V at ss_cold; after power-up, Gain settings); the NMOS beside the
  R_s bypass keeps the follower's loop as it is there, but the rooms at x are
  smaller until g2 returns.
