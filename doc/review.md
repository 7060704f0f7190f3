# Design review table

Each finding of the plan's design review (F1-F11), and each case of the second
review (R2-1, R2-2), in the project's own words: the guard that covers it (bench
figure, signoff row, test or make target) and its status after the last whole
`signoff run signoff/tia.toml` (schematics, five corners). "Met" means met at
every corner of that run unless a corner is named.

| finding | what can go wrong | guard | status |
|---|---|---|---|
| F1 | the servo's phase margin collapses when its plant gain rises with ambient | bench servo at 0, 1, 10, 20 uA: `pm_servo` (locked, 0-10 uA), own rows `pm_servo_20u` (>= 55 deg) and `servo_sign` (phase at 10 Hz, 10 uA, -135 to -45 deg); crossover `fs_*_hz` printed | met: worst 79.2 deg (0-10 uA) and 77.1 deg (20 uA) at ff_hot; phase at 10 Hz -88 to -90 deg; at 20 uA the crossover is 0.23-0.30 of f_L (0.5-1.0 kHz) |
| F2 | 120 Hz lamp flicker saturates d1 | bench ambient prints `d1_per_i_120_dbohm`; `make flicker` | open: 129-136 dBOhm, i.e. ~3.9 V of d1 per uA of flicker at tt; `make flicker` not built (pending `flicker`) |
| F3 | the stacked train charge pushes the x sink out of saturation | bench train (locked rows at tt; the bench runs at every corner for the own rows): own rows `train_room` (M5) and `train_room_cascode` (M5c) >= 20 mV, M1 and M4 printed; `make overload` | met at every corner: least 51 mV (M5, ff_cold) and 118 mV (cascode, ss_hot); `make overload` not built (pending `overload`) |
| F4 | the loop benches need a hand-edited netlist | probes `Vprb_x/Iprb_x` (x-xc2) and `Vprb_d/Iprb_d` (d1-d1s) in `spice/tia.spice`; the benches alter only their AC magnitudes; bench loop prints `t100k_db` and `abeta100k_db` | met on the schematic: T at 100 kHz 1.0-1.2 dB below A*beta in every corner; on the extracted core not yet (the core is not drawn, pending `tia_core-layout`) |
| F5 | out1 idles too low for the buffer | bench ac: own rows `room_follower`, `room_buffer`, `room_buffer_sink` >= 50 mV | met: least 129 mV (buffer sink, ss_hot); follower at least 312 mV |
| F6 | loop crossover near the d1 pole | bench loop prints `fc_mhz` and `fd1_mhz` | met: f_c 27-38 MHz, d1 pole 74-107 MHz, ratio >= 2.3 (ss_hot); printed only, no own row yet |
| F7 | two in-loop high-passes leave little margin at the low crossing | bench loop from 1 Hz, every crossing in `pm_tia`; planted fault (shorter pseudo-resistor must fail pm_tia at ff_hot) | met: two crossings at every corner, worst 73.5 deg (ss_hot); fault not built (pending `fault-pseudo-resistor`) |
| F8 | start-up only shown on a fast ramp; supply passes on a dead reference | bench startup: locked 10 us ramp, own rows for the 1 ms ramp and the en edge; bench supply ramps vdd itself and has own row `supply_ref_alive` (>= 0.5 uA); planted fault (start-up device cut) | met: 0 % error from 20 us on in all three runs, 4.07-6.63 uA; fault not built (pending `fault-startup`) |
| F9 | after an ambient step the receiver is dead while the servo slews | `make ambient-step` | open: not built (pending `ambient-step`); the servo moves ~2.5 mV/ms, power-up wake-up is 26-37 ms (bench supply, datasheet) |
| F10 | poly resistors silent in .noise | bench noise: own row `r2_thermal_noise`, lone R2 over an ideal resistor of its measured value, 0.95-1.05 | met: 1.000 at every corner |
| F11 | noise budget with too small an input capacitance | bench noise at every corner (ss_hot included) with the real photodiode and C2; breakdown `nc_*` printed | met: 0.82-0.90 pA/rtHz, M1 largest (0.56 at tt, 0.65 at ss_hot); breakdown in the datasheet |
| R2-1 | a type-1 servo below f_L/3 cannot hold d1 against 1 uA of 120 Hz flicker | same figure as F2; a row for pulses on flicker at every corner | held for the design as built: 131.9 dBOhm at tt gives ~3.9 V per uA; still open, listed (pending `flicker`) |
| R2-2 | with en low in ambient light the photodiode lifts M1's gate above the supply | `en` clamp of `in` in amb_sink (Mcl), junction in the bench photodiode; bench ambient: own row `enoff_input_room` (vdd - V(in) >= 0.3 V with en low and 10 uA) | fixed: V(in) 18-34 mV with en low, room 1.59-1.96 V |
