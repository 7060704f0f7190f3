Design review
=============

Each fault found by the design reviews, as a row: the plan's review (F1-F11),
the second review of the first cut (R2-1, R2-2) and the review of the first cut
and the revised servo (S1-S9). A fault is serious where its failing case breaks a
row of the specification or the receiver's function, minor otherwise. "Met"
refers to the last whole ``signoff run signoff/tia.toml`` on the schematics at
the five corners, at every corner unless one is named.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 20 22 24

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - F1
     - servo margin collapses as the sink's gm rises 30-90x with ambient
     - serious
     - V->I whose gain does not follow the sunk current; f_s <= f_L/3 (later withdrawn, S1)
     - bench servo at 0, 1, 10, 20 uA: ``pm_servo``, own rows ``pm_servo_20u``, ``servo_sign``
     - met: worst 79.2 deg (0-10 uA), 77.1 deg (20 uA), phase at 10 Hz -88 to -90 deg
   * - F2
     - 1 uA of 120 Hz flicker on 10 uA swings d1 ~5 V
     - serious
     - smaller R_B, type-2 servo allowed, model with soft limits
     - bench ambient prints ``d1_per_i_120_dbohm``; ``make flicker``
     - open: 129-136 dBOhm (~3.9 V of d1 per uA at tt); ``make flicker`` not built
   * - F3
     - the train's stacked charge takes the x sink out of saturation
     - serious
     - C2 sized at cap low, ss, 1.62 V for the stacked train
     - bench train: own rows ``train_room``, ``train_room_cascode``; ``make overload``
     - met: least 51 mV (M5, ff_cold), 118 mV (cascode, ss_hot); ``make overload`` built and run (doc/outside_ci.md)
   * - F4
     - loop benches would need a hand-edited netlist of the extracted core
     - serious
     - ports ``xc2`` and ``d1s``, probes in ``spice/tia.spice``
     - bench loop prints ``t100k_db`` beside ``abeta100k_db``
     - met on the schematic (1.0-1.2 dB apart); the extracted core is not drawn yet
   * - F5
     - out1 idles too low, the buffer's sink in triode
     - serious
     - out1 - V_GS,buf >= 2 V_DSAT + 0.1 V at ss_cold; I2 10-25 uA
     - bench ac: own rows ``room_follower``, ``room_buffer``, ``room_buffer_sink``
     - met: least 129 mV (buffer sink, ss_hot)
   * - F6
     - loop crossover level with the d1 pole, PM ~45-50 deg
     - serious
     - lower V_R2 and A: f_c 25-40 MHz, d1 pole >= 2 f_c
     - bench loop prints ``fc_mhz``, ``fd1_mhz``
     - met: f_c 27-38 MHz, d1 pole 74-107 MHz (ratio >= 2.3); printed only
   * - F7
     - two in-loop high-passes, low crossing PM 24-32 deg
     - serious
     - R_B sets f_L; Cc R_ps <= f_L/10 at ff_hot; pseudo-resistor biased from a replica
     - bench loop from 1 Hz, every crossing in ``pm_tia``; fault ``pseudo_resistor_short``
     - met: worst 73.5 deg (ss_hot); the fault (L = 0.5) is caught, 35.9-42.3 deg; L = 2 would not be (70.9 deg at ff_hot)
   * - F8
     - start-up shown on a fast ramp only; supply passes on a dead reference
     - serious
     - start-up that senses the DC state, gated by ``en``
     - bench startup: 1 ms ramp and ``en`` edge rows; own row ``supply_ref_alive``; fault ``startup_cut``
     - met: 0 % from 20 us on in all three runs; the fault is caught
   * - F9
     - after a 10 -> 0 uA step the receiver is blind for 0.5-2 s
     - serious
     - servo output slews or clamps; recovery a datasheet figure
     - ``make ambient-step``
     - open: not built; the servo moves ~2.5 mV/ms
   * - F10
     - poly resistors might be silent in .noise
     - none
     - not a fault with the kit's models (checked: 4kTR)
     - bench noise: own row ``r2_thermal_noise``
     - met: ratio 1.000
   * - F11
     - noise budget with too small an input capacitance
     - serious
     - budget for 6-7 pF on ``in``; I1 up to 250 uA
     - bench noise at every corner, breakdown ``nc_*``
     - met: 0.82-0.90 pA/rtHz
   * - R2-1
     - a type-1 servo below f_L/3 cannot hold d1 against 1 uA of flicker
     - serious
     - as F2
     - as F2; a row for pulses on flicker at every corner
     - open: 131.9 dBOhm at tt (~3.9 V per uA)
   * - R2-2
     - ``en`` low in light lifts M1's gate above the supply
     - serious
     - ``en`` clamp of ``in`` in amb_sink; junction in the bench photodiode
     - bench ambient: own row ``enoff_input_room``
     - fixed: V(in) 18-34 mV with ``en`` low and 10 uA
   * - S1
     - pulses lost on 1 uA of 120 Hz flicker (d1 18 mV to 1.8 V)
     - serious
     - type-2 servo, \|G_s(120 Hz)\| >= 15 uS
     - ``flicker`` bench, own rows at every corner
     - open: the servo redesign is in progress
   * - S2
     - the servo slews ~300x too slowly; blind ~250 ms after a ramp
     - serious
     - the large-signal path of S5
     - ``step`` bench, own rows
     - open: the servo redesign is in progress
   * - S3
     - sub-nA servo bias; d1 spreads 1.10-1.39 V over 30 seeds
     - serious
     - no branch below 10 nA; offset <= 50 mV over 30 seeds
     - ``make mc``: servo over 30 seeds, d1 printed
     - open: the servo redesign is in progress; ``make mc`` on the present servo in doc/outside_ci.md
   * - S4
     - out follows the supply; +21.6 dB at 10 MHz with the cathode on vdd
     - minor
     - PSRR stated in the datasheet; a pseudo-differential output later
     - bench psrr (figures, no row)
     - bench built; figures in doc/datasheet.md
   * - S5
     - a linear servo cannot meet the slew or wake-up target
     - serious
     - window transconductors, clamped first integrator
     - ``step``: 0 -> 20 -> 0 uA and an ``en`` edge in 20 uA at every corner
     - open: the servo redesign is in progress
   * - S6
     - flicker and offset together spend d1's room
     - serious
     - one room budget at the worst corner; \|G_s(120 Hz)\| >= 15 uS
     - ``flicker`` prints d1's excursion; ``make mc``
     - open: the servo redesign is in progress
   * - S7
     - flicker at x eats the train's room
     - serious
     - count the flicker share in x's room (C1, C2 or M5's room)
     - the train inside the ``flicker`` bench
     - open: the servo redesign is in progress
   * - S8
     - a PI servo puts f_low at 7.5-14.5 kHz
     - minor
     - type 2 only, first zero from res_high_po and MIM
     - ``ac`` (f_low) and ``servo`` (PM) together at five corners
     - open: the servo redesign is in progress
   * - S9
     - the sign check fails a correct type-2 servo
     - minor
     - expect -180 +- 30 deg, phase unwrapped from 1 Hz
     - ``servo_sign`` row, new window
     - open: the servo redesign is in progress
