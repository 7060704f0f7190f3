# Design failures met on the way

Each entry: symptom, cause, fix, and the run that showed it. Runs named
`explore/...` are scratch decks of the block while it was sized (ideal bias
sources, not part of the product); `signoff sim BENCH --corner tt` runs are
of the receiver as committed at that time.

1. **x sink in triode, follower current a quarter of its target.**
   Symptom: out1 at 1.74 V (V_R2 = 60 mV, I2 ~ 2.5 uA instead of 11 uA); M5's
   drain at 0.17-0.2 V. Cause: M5 (W=2, L=4) under a cascode biased at 0.9 V
   left M5 no V_DS. Fix: M5 W=4 L=4 and the cascode line at ~1.1 V (M5's drain at
   ~0.33 V). Run: explore/core0 (.dc sweep of the M5 gate line at tt).
2. **M5's noise twice the estimate.** Symptom: with M5 W=4 L=2 the .noise listing
   gave M5 1.05 nA integrated over 100 kHz-10 MHz (0.33 pA/rtHz), the second
   largest source. Cause: gm5 ~ 60-180 uS; its current noise at x is divided only by
   G, and above ~3 MHz less. Fix so far: M5 W=4 L=4 (gm5 ~ 60 uS). Still 0.33 pA/rtHz
   in `signoff sim noise --corner tt`; open (see the noise breakdown in the datasheet).
3. **Ambient servo, dead state: the input bias starved the mirrors.** Symptom: at
   every ambient level in = 7 mV, d1 = vdd, target node at vdd - 0.07 V. Cause: R_B
   hung on the gate of the mirror master diode; with in low, R_B took all of the
   1 uA, every mirror in the block went off, and the servo's target moved to vdd
   with it. Fix: a separate V_b1 replica diode (Mb1) fed 2 uA by a PMOS mirror;
   the master diode (Mm) feeds mirrors only. Run: explore/amb1 (.op at 0, 1, 10,
   20 uA).
4. **OTA output could not reach the sink gate's idle level.** Symptom: same run,
   vc never below ~1.15 V. Cause: a 5-transistor OTA's output cannot go below its
   tail node (input common mode ~1.1-1.5 V minus V_GS), while the degenerated sink
   idles at ~0.45 V on its gate. Fix: the integrator drives a degenerated V->I
   (Mvi, Rvi) whose current, less 1 uA (Moff), feeds the 1:12 sink mirror; the V->I
   gain also stops following the sunk current (F1). Run: explore/amb2.
5. **Servo too fast: phase margin 14-40 deg.** Symptom: crossover 3.3-6.7 kHz,
   phase -166 to -172 deg at crossover. Cause: plant gain from sink current to d1 is
   A R_B ~ 12.6 MOhm; with a 44 uS V->I the integrator must have its unity gain at a
   few Hz, and a 10 nA tail gave ~30x that. Fix: the error reaches the OTA through a
   /20 divider (Ra, Rb), tail 0.5 nA, Cs 40 pF: crossover 0.4-1.1 kHz, margin
   68.7 deg worst (0-10 uA), 78.7 deg at 20 uA. Runs: explore/amb2, then
   `signoff sim signoff/tia.toml servo --corner tt`.
6. **Servo, slow poles inside the OTA.** Symptom: loop phase -172 deg at 10 Hz
   where -90 was expected. Cause: mirrors run at 50 pA (output division by W
   ratio) put poles at 4-30 Hz (gm/C of a W=1 L=4 diode at 50 pA). Fix: no branch
   below ~0.25 nA and small devices in the low-current branches: poles above 100
   kHz; phase at 10 Hz now -86 to -88 deg. Run: explore/amb0.
7. **Two instances with one name.** Symptom: ngspice "device already exists" on
   the first whole-receiver run. Cause: RB and Rb in amb_sink (SPICE names are not
   case-sensitive). Fix: Rbias. Run: `signoff sim signoff/tia.toml ac --corner tt`.
8. **Leaf netlist without its .subckt line.** Symptom: the netlist's `.subckt`
   line came out commented. Cause: xschem applies only the last of two `--tcl`
   options, so `top_is_subckt` was lost. Fix: one `--tcl 'set top_is_subckt 1; set
   undo_type memory'`; `make netlist` fails if the `.subckt` line is missing.
9. **R2 noise check read the wrong plot.** Symptom: "indexing a scalar", then
   "RHS onoise_spectrum invalid" in the noise bench. Cause: a one-point .noise
   without a summary count makes only the spectrum plot, so `setplot previous`
   went to the operating point. Fix: no `setplot` after those runs; the ratio is
   formed from a saved variable. Run: `signoff sim signoff/tia.toml noise --corner tt`.
10. **Phase margin could pass an unstable loop.** Symptom (found while testing the
    measurements): with PM = 180 + angle wrapped to (-180, 180], a loop whose phase
    has run to -232 deg at crossover read 308 deg. Fix: the phase is unwrapped from
    the frequency of largest |T|; PM = 180 + phase at a falling crossing and
    180 - phase at a rising one, negative past the limit. Run: tests/test_meas.py
    (test_pm_past_180_is_negative, test_low_crossing_margin).
11. **A test loop read zero gain.** Symptom: T = 0 exactly in a test deck. Cause: a
    subcircuit parameter named `sgn` shadows ngspice's built-in `sgn()`, and the
    expression `{sgn*gm}` evaluated to 0 without a warning. Fix: renamed `pol`.
    Run: `ngspice -b tests/cases/loops.cir`.
12. **Model bin missing at ss.** Symptom: every ss_cold run of the whole
    receiver failed its operating point ("Fatal: Pclm is not positive"). Cause:
    pfet_01v8 (and hvt) with W = 0.42 and L = 20 has no valid model at the ss
    corners. Fix: W = 0.5 for the long devices of the servo's tail chain. Run:
    first whole `signoff run signoff/tia.toml`.
13. **Servo stuck at a range limit at high supply.** Symptom: at ff_cold zero
    ambient, in = 24 mV and d1 = vdd (Zt 76 dBOhm); three of 30 mismatch samples at
    70-75 dBOhm. Cause: the NMOS V->I needed vc below ~0.85 V for zero sink while
    the OTA output cannot go below its tail node, which rises with vdd; with
    mismatch, an OTA offset above the 25 mV that the /20 divider passes locks the
    servo at full sink. Fix: a PMOS V->I referred to vdd (zero sink with vc near
    vdd, like the OTA's range), a larger OTA load mirror (offset ~3 mV), Cs
    returned to a replica of the V->I. Run: `signoff run signoff/tia.toml` (second).
14. **Supply current read in a dead state.** Symptom: bench supply read 159-186 uA
    with d1 at vdd at the end of the run. Cause: a slew assist charged Cs fast
    while the sink mirror's filter capacitor (Cf) was still charging from zero, so
    the servo overshot into full sink and then recovered at 6 mV/ms. Fix: no slew
    assist; Cs returns to a replica node so the servo powers up near its
    zero-ambient point; the bench runs 40 ms. Run: `signoff sim signoff/tia.toml
    supply --corner tt`.
15. **Bias lines held at the rail for milliseconds.** Symptom: bench supply read
    230 uA with vbp_gb at vdd 12 ms after power-up. Cause: the M3 and M5 lines were
    filtered by GOhm pseudo-resistors, bypassed only during a window that starts
    on an en edge; a supply ramp with en following it never opened the window.
    Fix: plain res_high_po RC filters (78 kHz and 20 kHz corners): above the
    corner their noise falls as 1/f while the input stage turns voltage noise
    into current as f, so referred to the input each adds ~0.05 pA/rtHz. Run:
    `signoff sim signoff/tia.toml supply --corner tt`.
16. **Operating points that the solver could not find at ss_cold.** Symptom: at
    ss_cold, with 10-20 uA of ambient, ngspice's gmin and source stepping failed and
    the transient-op fallback left d1 at 15 mV (Zt ~ 10 dBOhm, |T| never 1). Cause,
    found by swapping blocks for ideal sources: nodes with no DC path but pA
    leakage, first the middle nodes of the reference's three-device start-up
    pull-up; with an ideal reference every step converged. Fix: one start-up
    pull-up device; the benches reach each ambient level in steps of at most
    1 uA (0.5 uA in noise) from a solved point. Not fixed at the root: at ss_cold
    the noise and servo runs still log failed steppings on the way (3 and 6 in
    the last whole run) before their final points converge; with the servo's
    tail at 0.5 nA the noise run's 10 uA point did not converge at all and printed
    39000 pA/rtHz. Run: `signoff sim signoff/tia.toml servo --corner ss_cold` and
    the decks derived from its run folder.
17. **A one-device g2 pseudo-resistor did not help the solver.** Tried and
    reverted: a single-device g2 pseudo-resistor made the ss_cold servo run worse
    (30 failed steppings instead of 3), so the two-device pseudo-resistor stays.
    Run: `signoff sim signoff/tia.toml servo --corner ss_cold`.
18. **Reference, start-up v1 did not start at ss.** Symptom: no start within
    100 us after an en edge at ss, none on a 1 ms ramp at ss_cold (20 pA). Cause:
    two hvt thresholds in series at 1.62 V passed only pA. Fix: the pull-up gated
    by vnc, no diode. Run: block deck benches/blocks/cgm_ref.spice at ss_cold.
19. **Reference, stuck low-current state.** Symptom: at tt below 1.55 V the
    reference could sit at 32 nA; on a 1 ms ramp it reached half current only at
    1.58 V. Cause: the cascode headroom scaled with the current, leaving M3 6 mV
    of V_DS. Fix: the cascode-bias replicas run at a higher current density than
    the cascodes. Run: block deck, 1 ms ramp at tt.
20. **Reference output leaked with en low.** Symptom: 3.5 nA at ff_hot. Cause:
    lvt output devices. Fix: regular-Vt cascodes. Run: block deck, en low, ff_hot.
21. **Mirror ratio off by the narrow-width effect.** Symptom: an nfet W=10 nf=1
    gave 5.7x a W=2 unit instead of 5x in bias_dist. Fix: equal-width unit devices.
    Run: block deck benches/blocks/bias_dist.spice at tt.
22. **M3 short of current at ss_cold.** Symptom: 179 uA instead of 200 uA. Cause:
    the vbp_gb sink ran at V_DS = 0.17 V. Fix: a wide L=4 sink diode and sinks
    (194 uA now). Run: block deck at ss_cold.
23. **Gain-boost source at the edge of triode at ff_hot.** Symptom: a listing of
    every device's V_DS - V_DSAT at the operating point (ngspice `show m`) put the
    core's M3 at -28 mV at ff_hot (V_DSAT 0.41 V, V_SD 0.39 V). Cause: the servo
    held d1 only ~0.4 V under vdd, less than M3's strong-inversion V_DSAT plus room.
    Fix: the target resistor Rt 480 -> 650 um, d1 ~0.55 V under vdd; the loop gain
    rose (upper corner 35 -> 45 MHz at tt) and the servo was slowed to match
    (Cs 40 -> 60 pF) so its 20 uA crossover stays under f_L/3. Run: the ac bench's
    run folder at ff_hot with `show m : vds vdsat id`, then `signoff run`.
24. **x sink cascode out of room at 1.62 V.** Symptom: with the train bench run at
    every corner, M5's cascode reads -7 mV (ss_cold) and -137 mV (ss_hot) at the
    1 uA pulse. Cause: at 1.62 V x idles ~0.15 V lower (vg2 follows 7/8 of vdd) and
    the stacked pulse charge takes x down ~0.35 V. Fix: vg2 from a divider at
    ~vdd/30 instead of vdd/8 (x idles ~0.15 V higher; the follower keeps 312 mV or
    more) and M5's drain held ~0.06 V lower (a wider triode device in the vbn_xc
    self-cascode): least room now 51 mV (M5) and 118 mV (cascode). Run:
    `signoff sim signoff/tia.toml train` at each corner, then `signoff run`.
25. **Pulses misread on a coarse transient.** Symptom: in the flicker bench with the
    flicker set to zero, a 0.1 uA pulse 20 us after a 0.5 uA one read 100.85-101.16
    dBOhm where a 0.2 us step gave 100.32. Cause: with trapezoidal steps of 2 us
    the output rang point to point by ~0.5 mV, and the sloped baseline carried the
    error under the pulse. Fix: gear integration at 2 us (within 0.01 dB of
    trapezoidal at 0.2 us, a seventh of the points); the step bench likewise.
    Run: the flicker run folder at tt with `tran 0.2u`, `tran 2u` and gear.
26. **A dead plateau looked settled.** Symptom: on the step bench's first cut d1 sat
    at 14 mV for the whole 20 uA plateau and every pulse read 0 dBOhm alike, so
    "d1 within 50 mV of its final level and pulses within 1 dB of the last five"
    held from the start: 0 ms recovery. Cause: the plateau was its own reference.
    Fix: the final state is the settled state at that ambient, from runs that start
    at their own operating point (the step run's first 0.5 ms at zero, a 20 uA run),
    each checked against d1's DC level solved by continuation; the settled pulse Zt
    must agree with that state's within 1 dB. Run: `signoff sim signoff/tia.toml
    step --corner tt`.
27. **d1 swings more with each pulse than the recovery band.** Symptom: the same
    bench's pre-edge part (settled, zero ambient) put d1 160 mV lower at the end of
    each 0.5 uA pulse, back with ~50 us, and its mean over a pulse period 110 mV
    under the DC level. Cause: the pulse charge moves g2 and d1 with x. Fix: d1 is
    compared with the settled state at the same phase of the pulse period, not with
    a level. Run: as 26.
28. **Figures of an op lost in the next plot.** Symptom: "&d1dc0: no such variable"
    in the step bench. Cause: a vector made with `let` after `op` lives in that op's
    plot; the next `op` makes a new one. Fix: shell variables (`set`) for figures,
    the step counter in the const plot. Run: `signoff sim signoff/tia.toml step`.
29. **Buffer sink short of room at a corner crossing.** Symptom: the own row
    `room_buffer_sink` read 39.0 mV (at least 50 mV) at ss, 1.62 V, 70 C with
    res and cap low, where out1 idles at 1.30 V. The sink is still saturated,
    and every locked row holds there. Cause: at that crossing the reference
    runs 40 % above tt, so the buffer carries more current: the follower's V_GS
    and the sink's two V_DSAT all grow. Fix: follower W = 40 and the sink's top
    device W = 64 (twice each): 101 mV there, 129 -> 184 mV at ss_hot. Run:
    `signoff sim recorded/tia_outside.toml ac --corner ss_hot_rclow`.

## Type-2 ambient servo

Runs named `explore/...` are scratch decks of the receiver with the servo netlist
under design (stage transfers, operating points, step transients); the others
are `signoff sim signoff/tia.toml BENCH --corner C` on the receiver as it then was.

30. **The error divider fed d1 into the servo's reference.** Symptom: servo
    phase margin -63 deg, crossover 6-9 kHz, loop phase falling above 1 kHz where
    the zeros should lift it. Cause: the /4 divider from d1 ended on vt, a node
    of ~0.4 MOhm, so vt carried 17 % of d1; OTA2's reference follower took it
    from vt and cancelled v1's proportional term. Fix: a second copy of the
    target (vt2, Mt2, Rt4, Rt5) ends the divider. Run: explore/stages at tt.
31. **OTA1's pair had no V_DS at ss_cold.** Symptom: OTA1 gain 12 dB under tt,
    |G_s(120 Hz)| 8.5 uS at ss_cold. Cause: the mirror load (pfet L = 20) needed
    1.08 V of V_SG, which left the pair's drain 20 mV above its tail. Fix: lvt
    loads, W = 4, L = 8. Run: explore/g1 at tt and ss_cold.
32. **Sink out of range at 20 uA, ss_cold.** Symptom: d1 230 mV under its
    target and the servo's margin negative at 20 uA. Causes, in turn: Mvi's body
    effect (source 0.5 V under its well) at V_GS ~0.66 V, then OTA2's negative
    drive capped at 4.5 mV because the follower bias (88 nA) through Rd2 set the
    lowest input it could see. Fix: Mvi in its own well, W = 64, Rvi 21 kOhm;
    follower bias 4x. Run: explore/op at ss_cold, servo at ss_cold.
33. **Servo noise through the V->I.** Symptom: noise_in 1.10 pA/rtHz at ss_hot
    (Moff 0.41, Mm 0.28 in the listing). Cause: a 1:8 sink mirror multiplied the
    V->I's current noise by 8. Fix: 1:1 mirror, Moff degenerated and its gate
    filtered, 5 pF at q1. Then, with the v2 pole removed for phase, OTA2's noise
    current through R_z2 gave 1.10-1.36 pA/rtHz; fix: R_z2 halved, C_z2 doubled
    to 100 pF and OTA2's divider /40 to /20 (same loop, half the noise at v2),
    1 pF at v2. Run: noise at the five corners.
34. **OTA tails under 10 nA a side at ss_cold.** Symptom: 19.3 nA tails (tt 29.5,
    ff_hot 46). Cause: tails set by L ratios from the 1 uA master. Fix: a unit-ratio
    chain (Mdv, Mpdv, Mpdo, Mnd) and tails W = 0.7: 27 nA at ss_cold. Run: explore/op.
35. **Loop gain spreads 14 dB over the corners.** Symptom: 0 uA crossover 3.4 kHz
    at ss_cold, 10.8 kHz at ff_hot. Cause: both OTAs work in weak inversion, so
    their gm follows the tail current (the reference's) and 1/T, squared over two
    stages. Fix: none; the zeros and the v2 pole are placed so the fast corners
    keep 61 deg and the slow corners keep |G_s(120 Hz)| >= 18 uS. Run: servo and
    ambient at the five corners.
36. **d1 room under flicker at ff_cold.** Symptom: flicker_room_d1 -0.9 mV (M3).
    Cause: the d1 target vdd - 0.55 V left M3 ~60 mV at ff_cold, less than the
    flicker swing. Fix: target vdd - 0.6 V (Rt1, Rt4 464 um): 42 mV. Run: flicker
    at ff_cold.
37. **Step recovery over 1 ms (rows step_recovery_up, step_recovery_down,
    step_wake; the last two still missed).** Attempts, each at tt on `explore/stp` and the
    step bench:
    a. Window pairs of 0.2 uA into C_z2, no hold of integrator 1: the
       sink follows at ~0.7 V/ms on C_z2 (~28 uA/ms), then integrator 1, wound to
       its clamp, unwinds at ~0.4 V/ms while d1 sits ~0.2 V off: recovery 1.98 ms
       up, not within 2.9 ms down, wake 2.87 ms at tt; sink peak 20.5 uA. With
       the later changes (38, 39) a whole run gave 1.1-2.9 ms up, 2.7-2.9 ms
       down and 1.0-3.0 ms at wake over the five corners.
    b. Windows of 0.6 uA, and a hold of integrator 1 (the active window's
       current fed into OTA1's tail): d1 in a rail-to-rail limit cycle. Cause: the
       window path integrates straight into C_z2 with no zero, and above f_L the
       plant integrates too, so that loop has -180 deg wherever a window is active.
    c. Windows of 0.2 uA with the hold: each 0.5 uA pulse moves d1 160 mV and
       trips the lower window (it opens ~150 mV under the target); d1 chatters
       and never re-enters the band.
    d. Wider windows (+0.16 V, -0.4 V, lvt lower pair), 0.4 uA: a 20 kHz
       oscillation after each edge.
    e. Windows degenerated by 2 MOhm with the dead zone past the bleed: at
       ff_hot the upper window conducts at idle and the servo margin falls to
       -7 deg.
    f. Windows degenerated by 1 MOhm between split tails (0.6 uA), the bleed
       set by a unit of the same tail mirror, hold of integrator 1: the sink
       slews at ~100 uA/ms and c1 holds, but after each edge d1 goes into a
       rail-to-rail limit cycle across both windows.
    g. As (a) with the hold and a lower window opened 0.25 V under the target
       (pulses no longer trip it): recovery 1.67 ms up and 2.61 ms at wake, but
       after 20 -> 0 uA a 9 kHz oscillation grows at zero ambient, where c2 sits
       at the V->I's zero-sink corner and each half-cycle trips a window.
    h. (kept) As (a), with a tenth of each window's current into v2 (through
       R_z2, so the window path gets the servo's zero) and the hold of
       integrator 1, and a regular-Vt lower clamp: recovery 0.15-0.72 ms up
       (met at every corner), 0.33-0.87 ms down (met but at ss_cold, 1.66 ms),
       wake 0.45 ms at ff_cold but 1.2-1.5 ms at tt, ss_cold, ff_hot and over
       3 ms at ss_hot. The wake starts from whatever c1 holds while en is low
       (no bias then): at ss_hot 1.34 V against a working level of 1.02 V, and
       the linear loop takes the rest out slowly.
    i. A third OTA that pulls c1 to vtq while a window is open (its tail from
       the window currents): up and down recovery slower, wake at ss_hot still
       over 3 ms.
    j. A pull-down on c1 while en is low, against a wider lower clamp, so that
       c1 rests a diode drop under vdd: wake 1.8-2.9 ms, and the ss corners
       stop on "timestep too small".
    k. Traced at ss_hot (explore/stpw): the wake is not only the servo's. While
       en is low, d1 and g2 both sit at vdd, so Cc holds none of its working
       charge (g2 - d1 ~0.4 V). At the en edge d1 falls to 0 with the light on
       and g2 follows it through Cc; afterwards g2 can only come back through
       the pseudo-resistor, which at ss_hot leaves x at 0.35 V (0.91 V in
       operation) 3 ms after the edge, M5 in triode and the pulses reading
       105 dBOhm. A PMOS switch from vg2 to g2, closed while the lower window
       is open, did not help (wake at ss_hot still over 3 ms, and ff_hot lost
       its step recovery): it sets Cc's charge while d1 is still at 0 V. A wake
       within 1 ms needs the core's bias to hold Cc's working charge through en
       low, not a faster servo.
    Recovery down at ss_cold and the wake are listed in signoff/pending.

38. **Servo offset over 30 samples past 50 mV.** Symptom: own row
    servo_offset -47.8 to +53.4 mV over 30 samples (`signoff sim ... servo
    --samples 30`). Cause: the error divider ended on a second target string;
    at balance d1 = vt + 3 (vt - vt2), so the two strings' mismatch reached d1
    three times over. Fix: the divider ends on vt itself (no current at balance)
    and the second string only sets OTA2's reference, whose offset moves v1:
    -14.6 to +11.7 mV. OTA2 then sees (v1 - vth)/10 to make up the gain that
    vt's pick-up of d1 (~23 %) costs.
39. **Window path dead at ss after the divider moved to vt.** Symptom: step bench
    at ss_cold and ss_hot: the sink stops at 11.6-12 uA on the 20 uA plateau and
    stays at zero after the en edge. Cause: with d1 at 0 V the divider draws
    ~0.4 uA from the target string, vt sags 0.25 V, and the lower window's
    threshold and its pair's tail node with it. Fix: the window thresholds, the
    clamp of c1 and OTA2's reference come from the second, unloaded string
    (vth, vtq, vtl). Run: step at the five corners, explore/stp at ss_cold.

40. **M3 out of room under flicker in 5 of 30 mismatch samples (still
    missed).** Symptom: `make mc`, flicker over 30 samples at tt:
    flicker_room_d1 -6 to 197 mV (at least 20), though the servo's own offset
    stays within 15 mV and every pulse still reads 100.2-100.5 dBOhm. Cause: the
    target vt = vdd - I R follows the bias current's mismatch (d1 sigma 38 mV
    over 200 samples of `ac`). Tried: a larger Mt (W = 8, L = 16): worse (sigma
    48 mV), since the error is in the current that reaches amb_sink; a target of
    vdd - 0.7 V and of vdd - 0.65 V: the mismatch room holds (70 and 29 mV at
    the worst sample), but after power-up at ff_hot and ss_hot d1 then stays in
    a +-0.5 V limit cycle across both windows for the whole 10 ms supply run.
    Kept: vdd - 0.6 V; listed in signoff/pending. A target that follows M3's
    own saturation edge (a replica of M3) would remove the bias current from it.
    Run: `make mc` (mc_flicker), supply at the five corners.
41. **via4 on the MIM top plate.** Symptom: 38 Magic DRC errors in the first
   build, nearly all "Can't overlap those layers" and "This layer can't abut or
   partially overlap between subcells" at every active unit. Cause: via4 was
   painted in the top cell over the unit cell's top-plate contact (mimcc),
   and Magic can't stack via4 on it. Fix: an m4 tab from each top plate into
   the gap below the unit, via4 there. Run: Magic DRC inside the build script.
42. **M4 gate strap too close to a source via.** Symptom: met1.2 (m1 spacing
   0.12 < 0.14 um) at M4's right side. Cause: the m1 strap joining M4's top and
   bottom gate contacts sat 0.3 um from the last source strip, whose via1
   widens its m1 to 0.36 um. Fix: strap moved 0.05 um out. Same run.
43. **Ring strap a sliver short.** Symptom: met1.1 (m1 width) at the corner of
   M3's n-tap ring. Cause: the strap from the ring to vdd was 0.2 um high,
   the ring's m1 0.23 um, leaving a 0.03 um notch. Fix: straps drawn to the
   rings' exact m1 height. Same run.
44. **Devices without bottom gate contacts shift.** Symptom: found while
   fixing 3: with `botc 0` the kit's generator centres the guard ring, not the
   device, so the fingers sit 0.155 um (nfet) or 0.18 um (pfet) below the cell
   origin and the ring's m1 moves up. Fix: M1, M3 and M5 placed that much
   higher; their straps follow the moved rings. Run: the generated cells
   read back as .mag.
45. **R1 and R2 extracted as res_generic_po.** Symptom: LVS "res_generic_po:
   2 in the layout, 0 in the schematic; res_high_po: 0 in the layout, 2 in the
   schematic". Cause: the GDS had no RPM layer (86/20): the script ran
   `drc style drc(full)` before `gds write`, and that style loads its own CIF
   output style, which writes no RPM. Fix: GDS written first (the script now
   runs no DRC; signoff does). Run: `signoff extract signoff/tia_core.toml tia_core`.
46. **Port labels on vias.** Symptom: Magic moved the labels vbn_cas, vbn_x
   and vbn_xc from metal2 onto via1. Cause: the label points sat on the gate
   vias. Fix: labels moved beside the vias. Run: the build log.
47. **The ac bench on the extracted core.** Symptom: `signoff sim
   signoff/tia_core.toml ac` with a deck that includes benches/ac.spice:
   "no such device or model name m.xdut.xcore.xm2...". Cause: the ac bench's
   room figures read device probes inside the core, which extraction
   renames. Fix: first a copy of the ac sweep alone in benches/core_ac.spice;
   once benches/ac.spice read its rooms from net voltages and bench replicas,
   benches/core_ac.spice became the four other leaves plus benches/ac.spice.
   Run: `signoff run signoff/tia_core.toml`.
48. **Whole-band noise run wrote no spectrum.** Symptom: "no such vector
    onoise_spectrum" after `noise v(out) Iph dec 20 1e3 1e9`, and every row
    of the noise bench void. Cause: a .noise sweep of many points makes its
    integrated-noise plot even without a summary count (only a one-point run
    does not, 9), and that plot is left current. Fix: `setplot previous`
    before its wrdata. Run: `signoff sim signoff/tia.toml noise --corner tt`.
49. **Test file with a run-together header.** Symptom: test_noise_cli refused
    its own noise_wb.txt ("column 'onoise_spectrum' missing"). Cause: the
    tests' wrdata stand-in padded names to 15 characters with no separator,
    and onoise_spectrum is 15 long. Fix: a space after every padded name.
    Run: `python3 -m pytest tests`.
50. **Loop margin read 360 deg high at a low crossing.** Symptom: `signoff sim
    signoff/tia.toml loop` printed a low-crossing margin of 420.8 deg at ff_hot
    (0 uA; 421-428 deg at tt, ff_cold and ff_hot with 10 uA), so the worst
    margin shown came from the upper crossing (74.1 deg at ff_hot). Cause: with
    the TIA loop broken at x, the servo and the amplifier form a loop of their
    own whose right-half-plane pole pair puts a 44 dB resonance into T near
    80 kHz; its phase swings through +-180 deg there while |T| >> 1, and
    `meas.lib.crossings` unwrapped the phase from that peak down to the low
    crossing, 360 deg from the branch that gives the distance to -1. The closed
    loop is stable (the pulse, train, flicker and step transients at ff_hot).
    Fix: a reading above 180 deg is replaced by the phase distance from T to
    -1, 180 - |phase wrapped| (60.8 deg at that crossing), with a test of a
    resonant loop. Run: the loop bench on the band-limit branch (ff_hot), then
    `signoff sim signoff/tia.toml loop` at the five corners.
51. **Wake after an en edge in 20 uA, and recovery after 20 -> 0 uA at ss_cold
    (rows step_wake, step_recovery_down; now met).** Follow-up of 37. Traced on
    copies of the whole run's step bench, first with ideal switches keyed to the
    en edge (scratch runs in build/, not kept):
    l. c2 and v2 held at the V->I's zero-sink level for 30 us after en (an ideal
       source): the sink ramps at once; ss_cold 1.38 -> 0.74 ms, ss_hot still
       over 3 ms (c1 starts 0.3 V above its working level there).
    m. g2 held at vg2 for 0.5-0.7 ms after en (the en-low switch MPY kept on):
       worse, 1.4-2.6 ms: at release d1 has not come back, so Cc takes the wrong
       charge, or d1 is mid-overshoot.
    n. g2 held at d1 + V (an ideal level shift) for 100 us, c2 preset 30 us, c1
       preset to vth 150 us: 0.26-0.92 ms at the five corners, insensitive to
       +-0.12 V in the shift; a 60 us c1 preset is worse (vth has not settled).
    o. In transistors: timers (a nA copy of the bias into a MIM, CMOS inverters
       with L = 1), a replica of the V->I for c2's level, PMOS switches (L = 1,
       low leakage) on c2, v2 and c1, and in bias_dist a PMOS follower of d1
       through a switch onto g2. A regular-Vt follower gave d1 + 1.0 V (too
       high); an lvt one gives d1 + 0.37-0.62 V, but a PMOS-only switch could not
       pass g2's low levels (d1 near 0 with light): a transmission gate does.
       With the windows as before, ss_cold woke in 1.10 ms, limited by the
       lower window's ramp; with both windows 3x, recovery after 20 -> 0 uA at
       ss_cold fell to 0.77 ms, but c1 rests 60 mV under vth at 20 uA (OTA2's
       finite gain), so its preset moved to vtc = vth - 30 mV (middle of 0-20 uA):
       wake 0.20-0.71 ms.
    p. The 3x lower window failed flicker_room_d1 in the whole run (-76 mV at
       ff_cold, four corners under 20): after each 1 uA pulse it overshoots d1
       upwards into M3's edge. Kept: upper window 3x, lower as before; wake
       0.26-0.78 ms, recovery 0.15-0.70 ms up and 0.19-0.77 ms down,
       flicker_room_d1 at least 28 mV (ff_cold).
    Run: whole runs of `signoff run signoff/tia.toml` (2026-12-22).
52. **Model bench after the stronger upper window.** Symptom: `model.extract:
    error: amb_win.txt: the sink did not ramp down over 540-600 us` at ss_hot.
    Cause: the sink now falls to zero within 80 us of d1 stepping high, so the
    fixed fit window held no ramp. Fix: the ramp is fitted from 525 us until the
    sink has fallen to 30 % (at most 600 us), and each window's drive is its own
    model parameter (i_wh, i_wl). Run: `signoff sim signoff/tia.toml model`.
53. **d1 target at vdd - 0.65 V, once more (mc-flicker-room, still missed).**
    With the wake presets in place, a target 50 mV lower (Rt L = 643, Rt1
    L = 514) gave flicker_room_d1 at least 72 mV at the five corners, but the
    step bench's DC continuation to 20 uA at ss_hot then lands on d1 = vdd
    (1.62 V) while the transient starts at 1.17 V, so that bench is void there.
    Reverted; over 30 mismatch samples at tt M3 keeps only 2.5 mV in the worst
    (2 of 30 under 20 mV; `make mc-flicker`, 2026-12-22). Run: `signoff sim
    signoff/tia.toml supply flicker step` at the five corners.
54. **The model, on its way to agreeing (model/tia.va, model/extract.py).**
    Each found with `signoff sim signoff/tia.toml model` and scratch transient
    decks of the model at tt (build/, not kept):
    a. Mid-band Zt 0.65 dB low at tt: R2 was read with M2's output conductance
       in parallel (source held), which the loop degenerates away. Fix: M2's
       gds read on its own (out1 driving x) and kept in the follower's current.
    b. Operating point aborted at ss_cold: the idle sink current is -31 pA there
       (leakage), outside the parameter's bound of [0, inf). Fix: either sign
       allowed; the sink's floor sits 20 nA under its idle value.
    c. Lower corner 25 kHz against the transistors' 4.6 kHz: the windows'
       logistic tails were open at the operating point and made a proportional
       path into v2. Fix: each window's output starts past its bleed, with its
       threshold, width and bleed fitted to a DC sweep of its diode current.
    d. Lower corner still off at 10-30 kHz: the V->I and its mirror have a pole
       near 74 kHz that the first model left out. Adding it as a constant made
       the flicker record ring at 50 kHz (the windows bang-banging), because at
       10 uA the V->I's conductance is 2.4x its zero-ambient value. Fix: a
       square law fitted to a step of d1, and the pole scaled with the
       conductance. The model then reads the flicker case within 0.04 dB.
    e. Pulses drooped 11 % in 1 us: the windows acted at once, while their
       nA mirrors take microseconds. Fix: a first-order lag per window, read
       from the sink's first response to a step of d1.
    Kit facts met in the same work: pfet_01v8 has no model bin at L = 40
    (two L = 20 devices in series instead), and pfet_01v8_lvt none under
    L = 0.35.
55. **The grown core array and the gain devices (layout/tia_core.tcl).**
    Each found with `signoff run signoff/tia_core.toml --only drc,lvs`:
    a. The first array had 346 Magic capm.11, 72 Magic met3.3d and 18
       KLayout m3.3cd errors: each unit's m3 tab reached its channel line
       0.5 um from the next unit's capm. The plate buses ran 0.6 um under the
       ring (11 KLayout capm.2b_a). Magic wants 1.34 um from a capm to other
       m3, KLayout 1.2 um from a bottom plate. Fix: the column pitch is
       computed so that the last line's via3 clears the next capm by 1.34 um
       (22.14 um with five lines, 21.31 before), and the buses sit 1.2 um
       under the ring.
    b. LVS: the gb nets held an nfet source/drain too many and vss four too
       few. Mrn's source was drawn on gb (its gate net). Fix: its source
       strip to vss.
    c. The first gain slices: nwell spacing 1.02 um between Mhd and Mip
       (1.27 needed); met1.6 on the kit's unused gate contacts of the
       single-finger L 0.15 devices (0.067 um2 of m1; 36 in Magic, 12 in
       KLayout); m2 over only half of a strip via where the wire did not
       leave it (32 in Magic, 8 in KLayout); a 0.15 um m3 tab where a vss
       wire ended at the middle of a vertical one. Fix: Mip 0.3 um further,
       m1 patches on the unused contacts, the strip via's m2 always around
       the cut, the wire drawn to the far edge.
56. **The model could not see a servo sign error.** Symptom: the tt amb_sink
    record with OTA2 negated passed the model bench; the fit's 28.5 dB misfit
    was printed and judged by nothing. Cause: both OTA gains were taken as
    abs(), so the model carried the servo's right sign whatever the circuit's.
    Besides, OTA1's input was read as p alone, while vt moves with d1 through
    Rt (p - vt is 0.19 of d1, p 0.42): the fit put the factor into R_z1 and
    C_z1 (128 pF for the 60 pF drawn), and its stage shape lacked the output
    device's gate-drain feed-through, so it missed by 0.9-1.3 dB at 100 kHz.
    Fix: each stage's sign read from its phase at 10 Hz (an inverted stage is
    an error), OTA1 read from p - vt, a feed-through zero in each stage (the
    worst misfit is now 0.17 dB), a misfit over 1 dB an error. Run: `signoff
    sim signoff/tia.toml model` at the five corners; tests/test_model.py.
57. **The model's windows ring at their full drive (cause not traced).**
    Symptom: with each window's drive read from its mirror when fully open
    (3.5x the value read from the sink's ramp for the lower window at tt), or
    with the lags read from the sink's first response (3-6 us) beside each
    window's measured share into v2 (0.21 upper, 0.13 lower, not the tenth
    assumed before), the model's record of the flicker bench's case swings
    from window to window after the 1 uA pulses (d1 -1.0 to +0.5 V), while the
    transistors' d1 stays within -0.33 to +0.19 V. The model's d1 also returns
    more slowly after a 1 uA pulse (-0.16 V 5 us after it, transistors -0.08 V),
    so its lower window stays open longer. Kept: the lag read from each mirror's
    own first response (0.6-2.6 us over the corners) and the drive as first
    tuned (the sink's ramp with d1 0.25 V out); twice that drive rings again.
    Run: the records bench at tt and edited parameter cards (build/, not kept).
58. **d1's flicker 20 % low in the model's records.** Symptom: d1's 120 Hz
    component before each pulse was 21.8 mV in the model and 27.4 mV on the
    transistors, while the records said "within 0.04 dB on every pulse" from
    the least and greatest pulses of two runs, which are different pulses.
    Cause: the V->I's square law, fitted to a step of d1, gave 42.5 uS at
    10 uA; amb_sink settled at 10 uA reads 36.5 uS (tt). Fix: the law through
    the conductance at 10 uA (blocks.spice, copy c), and the records compare
    pulse by pulse and d1's component: 28.2 against 27.4 mV (+2.6 %), pulses
    within 0.07 dB. Run: `make records`, 2026-12-22.
59. **The model's block decks left out the wire loads.** Symptom: the model's
    upper corner 2-4 % above the transistors', the closed form's 6-9 %. Cause:
    blocks.spice held the core without the estimated wire loads that
    spice/tia.spice puts on in, d1s, out1 and g2. Fix: the block decks take
    them from spice/tia.spice: the model now reads -0.4 to -1.3 %, the closed
    form +2.2 to +3.9 %. Run: `signoff sim signoff/tia.toml model` at the five
    corners.
60. **The model bench at every gain setting, 48 % slower.** Symptom: with the
    receiver run at each setting through `alterparam` and `reset`, an operating
    point at each, and the core held at five ports at each setting, the model
    bench took 48 % longer over the five corners than at the nominal setting
    alone. Cause: `reset` reads the deck again (the kit's models with it), and
    most of the core's ports switch nothing. Fix: the gain pins' sources
    altered in place, Zt only at the settings compared (25, 500 kOhm), the core
    driven at every setting only at g2 and x, where C1's sections and the
    follower's series resistor act (driving out1 too moved Zt at 25 kOhm by
    0.003 dB), and the ports held at the nominal operating point (it moves
    1.3 uV at x from 25 to 500 kOhm at tt). Run: `signoff sim signoff/tia.toml
    model --schematic` at the five corners, 42 s with -j 2.
61. **Power-up wake took 2-5 ms (R4-1).** Symptom: with en tied high, pulses
    read within 1 dB only 1.6 ms (tt) to 3.8 ms (ss_cold) after a 10 us ramp;
    the new wake bench read every plateau as never recovered (1.99-2 ms of a
    2 ms plateau) at tt and ss_cold. Cause: C_z1 was returned to vss while c1
    works near vdd - 0.45 V, and the presets start with the reference, at
    vdd ~ 1.0 V, ending mid-ramp on a slow one. Each step run with `signoff
    sim signoff/tia.toml wake` (extracted core, other blocks as schematics):
    a. C_z1 to vdd alone: 10 us ramp 0.22 / 0.36 ms (0 / 20 uA) at tt and
       0.26 / 0.88 ms at ss_cold; 1 ms ramp 0.68 / 1.07 ms (tt) and
       1.56 / 1.84 ms (ss_cold); supply step of +0.1 V 0.09 / 0.14 ms.
    b. Supply-good from a stack in amb_sink (PMOS copy of Mpm into res_high_po
       and an NMOS diode, its current against 0.65-0.85 of the reference):
       ratiometric, so it tripped as soon as the reference started (1.02 V at
       tt, at 38 % of its current), when every drop in the stack is small.
    c. Supply-good in bias_dist, the ibp line's current against 0.8 of the ibn
       line's: the PMOS lines reach their current only near 1.4 V at every
       corner (the NMOS side near 1.2 V), so it trips at 1.27-1.33 V over the
       five corners and 1.32 V at ss_cold_rclow (scratch ramp), with the
       reference at 93-96 % of its current. With amb_sink's presets and the g2
       hold started from it, every wake row was met at the five corners
       (worst wake_ramp1ms_20u 0.98 ms at ss_cold), but see 56 and 57.
    Run: `signoff sim signoff/tia.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`.
62. **Supply-good hysteresis and the operating point (G5, not met).**
    Symptom: with hysteresis (0.3 unit of pull-down switched out, or 0.75 unit
    of pull-up switched in, once good; 70-114 mV on a 2 ms ramp), `op` at
    ss_cold with zero ambient failed gmin and source stepping and fell to a
    transient op that ends with the preset timers mid-way (presets on, d1
    wrong); the wake bench's DC line then reads `presets-on` and the run is
    void. Without the switch the same op solves by source stepping. Cause: a
    hysteresis is a fold of the DC solution at the trip, which source stepping
    (it scales the supply) cannot cross, and gmin stepping already fails on
    this receiver at ss_cold. A latch holding each timer's end (PMOS from vdd,
    gate on the timer's output) failed the same way at ff. Kept: no
    hysteresis device; the wake bench prints 3-5 mV (the 1 ms ramp's rise
    against a 1 ms fall). Run: scratch op decks at the five corners at 0, 10
    and 20 uA (build/, not kept).
63. **amb_sink's presets from supply-good and the operating point (R4-1, the
    1 ms ramp rows).** Symptom: `signoff sim signoff/tia.toml servo` at
    ss_cold: `|T| never crosses 1 (max -66.6 dB)` at 1 uA; its op fell to a
    transient op with the presets on. Cause: with the timers emptied while
    supply-good is low, source stepping passes the trip (~0.8 of the supply)
    with the presets switching from on to off, which moves c1 and c2 by
    hundreds of mV inside the servo's high DC gain; the step fails. Reset by en
    (as before) with the same op solves. A pulse at supply-good's rise
    (0.4 pF into a 20 nA sink) to restart the timers, with no static path,
    still failed the same op (the margin of this op is that thin). Kept:
    amb_sink's presets start with en as before; supply-good starts only
    bias_dist's g2 hold, whose reset from it leaves the op solving.
    Result, this state at the five corners (`signoff sim signoff/tia.toml
    servo wake`): servo rows met (pm_servo 63.7-67.5 deg); wake after a 10 us
    ramp 0.19-0.34 ms (0 uA) and 0.24-0.88 ms (20 uA), met; after a 1 ms ramp
    0.19-1.60 ms (0 uA, ss_cold over) and 0.33-1.85 ms (20 uA; tt 1.07,
    ss_hot 1.30, ss_cold 1.85), missed: wake_ramp1ms_0u and wake_ramp1ms_20u
    stay open. Supply-good trips at 1.27-1.32 V; the supply step of +0.1 V
    recovers in 0.06-0.14 ms.
64. **The soft-start gate line sg (layout/tia_core.tcl).** Symptom: `signoff
    run signoff/tia_core.toml --only drc,lvs` after the slices gained Mpa/Mpd:
    KLayout 8 m3.1 and 3 m3.2, Magic 8 met3.1 and 18 met3.2 in slices 1-3;
    once fixed there, 1 KLayout m3.2 and 4 Magic met3.2 in slice 4. Cause: the
    m3 line from Mpd/Mpa to Mss's bottom gate ran at the gate's height, so
    its corner left a quarter-width notch and the via2 pad above it sat
    0.14 um off the line; with Mss W 1 the tap's pad and the line overlapped
    by 0.01 um. Fix: the line 1.1 um under the row, the corner drawn to the
    far edges, the tap a solid m3 block from the line over its pad. LVS
    matched from the first build.
65. **The follower's series resistor bypass at ss_cold (gain settings).**
    Symptom: with R_s shorted at 100 kOhm by a transmission gate (PMOS 30/0.15
    with its well on vdd, NMOS 10/0.15), the 100 kOhm setting's upper corner
    fell from 12.6 to 8.3 MHz at ss_cold and the loop's crossing at 200 and
    500 kOhm to 4.9 and 1.9 MHz. Cause: x sits near 0.9 V at 1.62 V; the NMOS
    had 0.73 V of gate drive and the PMOS, with 0.7 V of body bias, about as
    little, so the gate was kOhms in series with 1/gm2. Fix: one PMOS, 120/0.15,
    with its well on x (11.8 MHz at ss_cold on the schematic; 12.9 MHz
    extracted after the trim of 70). Run: `signoff sim signoff/tia.toml ac
    ac_gain loop_gain --corner ss_cold --schematic`.
66. **The gain bench collapsed the receiver at 25 kOhm (a bench fault).**
    Symptom: in the first gain runs every pulse after the 500 -> 25 kOhm edge
    drove in to 1.1-2.2 V and d1 to 15 mV within 0.1 us, and the 25 -> 100 kOhm
    stretch read 10.8 dB low. Causes: the B source's pwl carries its last
    segment's slope on past its last point (a step of 0.1 uA in 10 ns became
    100 uA by 230 us), and pulses of 1.5 uA every 20 us stack 75 nA of mean
    current on C2 at 25 kOhm. Fix: a final pwl point at 1 s, and 0.2 uA pulses
    at 25 and 100 kOhm (0.1 uA at 500). Run: `signoff sim signoff/tia.toml
    gain --corner tt --schematic` with d1, in, x and the plates written out.
67. **A section's turn-on kicked the loop and the servo.** Symptom: at the
    100 -> 500 kOhm edge out1 fell 0.4 V (17 uA drawn through M2), g2 rose to
    2.16 V, d1 left the servo's window and x then wandered 0.83-1.21 V for
    150 us. Causes: the switch's starved pull-up, a 0.42/20 PMOS on M3's line,
    carries ~0.6 uA, because M3 runs in strong inversion; its NMOS gate
    capacitor is in depletion below threshold, a third of its oxide value; so
    the gate reached threshold in 5 us, before the soft start (a fixed
    0.42/16 NMOS, 4.8 uA, one per section, all switching together) had emptied
    the plate. Fix: the gate's pull-up from a diode in weak inversion (Mrb,
    Mrd; ~25 nA), a PMOS capacitor to vdd (inverted through the threshold), and
    each soft start a copy of M5 sized to its section (0.02-0.25 I2, ~20 us per
    section). Result: the switch closes ~30 us after the edge; out1 moves at
    most 0.45 of its room (ss_cold, extracted) and each setting reads within
    1 dB 11-51 us after its edge. Run: `signoff sim signoff/tia.toml gain`
    at the five corners.
68. **A released plate climbed back too slowly.** Symptom: after the
    500 -> 25 kOhm edge S4's plate was at 28 mV 10 us later, so the next
    pulse's dip of x could take it below vss (G1). Cause: the hold PMOS, 0.42/1
    with its well on vdd, had 0.7 V of body bias at a source near 1.07 V and
    passed ~0.15 uA. Fix: 1/1 with its well on x. Its current returns through
    the section's MIM, so x does not feel it. Run: as 67.
69. **An NMOS 0.42/20 lost every operating point at ss_cold.** Symptom: with
    the soft starts drawn 0.42/20, `signoff sim ... ac --corner ss_cold`
    failed gmin and source stepping ("trouble with xpd:dpd"); 0.42/16 and
    every other change of the same commit solve. Cause not traced (the model's
    length bin ends at 20 um). Fix: the longest soft start is 0.42/16. Run:
    bisection of the core generator's changes, `ac` at ss_cold.
70. **The gain ratios on the extracted core (G2, larger than planned).**
    Symptom: first extraction with S0 0, S1 10, S2 18, S3 36, S4 110 and R2
    24.3 um: ratios -10.9 to -11.5 dB (25 kOhm), -5.3 to -5.4 (50), 5.56 to
    5.65 (200), 13.2 to 13.3 (500), and Zt at 100 kOhm up 0.75 dB. Cause: at
    25 kOhm C1 is 2.0-2.3 pF of parasitics (model bench: x's wiring 0.38 pF,
    the plates to substrate 1.1 pF, the switches' junctions, the plates'
    coupling), not the 0.9 pF planned, and it does not follow the MIM's
    corner, so the 25 kOhm ratio spreads 0.5 dB over the corners. Fix: every
    setting set four times above it: S2 22, S3 44, S4 138 (G ~ 6.6 at
    100 kOhm), R2 19.5 um to hold Zt there. Result: -11.71 to -12.20, -6.07 to
    -6.27, 5.90 to 6.02 and 13.86 to 14.00 dB. Run: `signoff sim
    signoff/tia.toml ac_gain ac model` at the five corners, extracted core.
71. **Noise at 25 kOhm over its row on the schematic.** Symptom: `noise_gain`
    at ff_hot: 2.06 pA/rtHz at 25 kOhm and 1.27 at 50 kOhm. Cause: every
    source after x counts four times at 25 kOhm (G3): M5 1.38, R2 0.73 and the
    reference's devices 1.17 together, the last mostly through the buffer
    sink's gate line, whose filter sat at 1.8 MHz. Fix: RUB 60 -> 600 um
    (180 kHz): 1.86 and 1.18 on the schematic; 1.69 and 1.09 extracted after
    70, where G is larger. Run: `signoff sim signoff/tia.toml noise_gain
    --corner ff_hot`, contributions from noise_contrib_<setting>k.txt.
72. **Supply-good with hysteresis, and the presets restarted by its edge
    (G5, R4-1; met on the schematic).** Symptom: notes 62 and 63, the
    operating point lost to a hysteresis or to a preset switched by
    supply-good. Cause: a level from supply-good (timers held empty while it
    is low) makes the whole servo jump where source stepping crosses the trip.
    Fix: supply-good keeps its hysteresis (MSGH, 0.3 of an NMOS unit, switched
    out once good: rises at 0.8 of the PMOS line's current, falls under 0.5),
    and every timer (amb_sink's A and B, bias_dist's g2 hold) is emptied by a
    pulse, 1 pF from sg into a 0.25 uA sink (net wake, new port of both
    blocks), besides en. At DC the pulse is absent, so the operating point
    sees the timers run out, and source stepping crosses the hysteresis with
    only the comparator flipping. Operating points at 0, 1, 10 and 20 uA,
    each after a reset as the wake bench solves them, and a first one at
    20 uA at ss_hot, solve with the presets off at the five corners (scratch
    op decks, ngspice notes read). No .nodeset was needed.
    Open: benches/model/blocks.spice and window.spice still instantiate
    bias_dist and amb_sink without the port wake (ngspice: "Too few
    parameters for subcircuit type"), so the model rows read not measured
    until wake is added there (tied to vss: no pulse); `signoff sim
    signoff/tia.toml model --corner tt --schematic`.
    Result (`signoff sim signoff/tia.toml wake --corner
    tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`): trip 1.23-1.32 V,
    hysteresis 66-107 mV, presets running again after a dip to 0.8 V (A 78-120
    us from sg's return); the 1 ms ramp rows first read 0.03-1.13 ms (ss_cold,
    20 uA, over): see 73.
73. **The presets could not move c2 on a slow ramp (R4-1).** Symptom: after
    note 72, wake_ramp1ms_20u 1.13 ms at ss_cold. Cause: on the 1 ms ramp the
    presets start at ~1.3 V with c2 near 1.07 V; Msc2 (PMOS 0.42/1, its body
    at vdd) passed ~0.1 uA there at ss_cold, so c2 stayed 0.3 V from nr (the
    zero-sink edge) through the whole preset, and the sink began to rise only
    0.06 ms after the ramp's end. Fix: Msc2, Msv2 and Msc1 2/0.5; preset A
    3.4 pF (77-119 us; 1.7 pF alone moved the row by 0.01 ms). Result, five
    corners, schematic: wake_ramp10u_0u 0.18-0.52 ms, wake_ramp10u_20u
    0.29-0.77 ms, wake_ramp1ms_0u 0.05-0.29 ms, wake_ramp1ms_20u 0.004-0.69
    ms, all met; servo (pm_servo 63.9-68.7 deg), startup, supply (idd 504 uA
    at tt) met. On the schematic, step_recovery_down (2.85 ms at ss_cold and
    ss_hot) and flicker_room_d1 (16.1 mV at ff_cold) are missed, as on main
    before these changes (14.0 mV and 2.85 ms, same runs on main's netlists).
    Run: `signoff sim signoff/tia.toml wake servo startup supply step flicker
    --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2`.
74. **d1's target from a follower replica of M3 (R4-2, not landed).**
    Tried in amb_sink (new port vbp_gb): a PMOS follower from vbp_gb (fingers
    as M3's, W = 10, L = 2, own well) puts vth = vbp_gb + V_SG a near-constant
    distance under M3's saturation edge vdd - V_DSAT, and vt = vth - 0.14 V
    and the window, clamp and preset levels hang from vth on the two strings
    (only 0.14 V of I R left to carry the bias current's spread, not 0.6 V).
    Measured edge - vth (op, zero ambient): W = 2 at 2 uA -2 to -24 mV; W = 60
    at ~0.3 uA -146 to -162 mV; W = 120 at ~1 uA -125 (ff_cold) to -167 mV
    (ss_hot); W = 200 -146 (ff_cold) to -188 mV (ss_hot). The static room of
    M3 then reads 273-355 mV over the corners for W = 200 (277 at ff_cold,
    against ~237 with vt = vdd - 0.6 V), which would leave ~56 mV under
    flicker there. Not landed: fed from a PMOS copy of Mpm (4 uA), fresh
    operating points at 20 uA failed at ss_cold and 10-20 uA at ff_hot; fed
    from a resistor to vdd (142 kOhm), the fresh op at 20 uA still failed at
    ss_hot (gmin and source stepping, then a transient op with the presets
    on), for W = 60, 120, 240 alike, though d1 there matched the old level;
    with the same devices present but the strings back on vdd it solves
    (true gmin stepping). The
    wake bench solves its 20 uA line afresh, so the wake rows would be void
    at ss_hot. Reaching 20 uA in 1 uA steps does not save it: at ss_hot the
    step bench's continuation lands on d1 = vdd (1.62 V, the state of note
    53) and the wake bench's, so changed, on a transient op with the presets
    on, for W = 120 (d1 at zero ambient 0.928 V, as with vt = vdd - 0.6 V)
    and W = 200 (0.903 V); run `signoff sim signoff/tia.toml wake step
    --corner ss_hot --schematic`. Whether d1 = vdd there is a second DC
    state of the receiver or only where the solver ends is not known. Each op in such steps starts
    afresh: with the follower, gmin stepping fails at every ambient level
    (with vt = vdd - 0.6 V, true gmin stepping solves them), and source
    stepping alone carries ss_hot only to 14 uA (scratch deck, W = 120,
    1 uA steps, ngspice notes read). Shorting RGF (vbp_gb's 0.5
    MOhm filter) or tying Mrf's well to vdd changed nothing. Kept: vt = vdd -
    0.6 V; mc-flicker-room stays open.
75. **Recovery after 20 -> 0 uA lost with the gain sections (ss_cold,
    ss_hot).** Symptom: whole run of `signoff run signoff/tia.toml`:
    step_recovery_down 2.85 ms at ss_cold and ss_hot (0.77 ms before the gain
    work); after the step d1 settled with pulses swinging it 0.23 V instead of
    0.15 V, 90 mV from its settled template. Cause: while d1 sits at vdd the
    pseudo-resistor takes charge off Cc, so afterwards g2, and x with it, sit
    ~0.4 V low for seconds (x 0.52 V at ss_cold, as in the earlier design:
    same step run on it). At 0.52 V the PMOS that shorts R_s has too little
    gate drive, so the follower drove C1 through R_s's 24 kOhm and the loop
    ran ~6x slower. Fix: an NMOS beside each bypass PMOS (Mbn 20/0.15 on gain2,
    Mbm 8/0.15 on gain1), which conducts where the PMOS does not. Result:
    0.77 ms (ss_cold) and 0.55 ms (ss_hot), extracted core. Run: `signoff sim
    signoff/tia.toml step --corner ss_cold,ss_hot` with g2, x, in, c1 and c2
    written out, on this design and on the one before the gain settings.
