# Layout failures met while drawing tia_core

Each entry: symptom, cause, fix, and the run that showed it. The layout is
`layout/tia_core.tcl`, built by `make layout`; DRC counts are Magic's full
rules (`drc style drc(full)`), LVS is `signoff extract signoff/tia_core.toml tia_core`.

1. **via4 on the MIM top plate.** Symptom: 38 Magic DRC errors in the first
   build, nearly all "Can't overlap those layers" and "This layer can't abut or
   partially overlap between subcells" at every active unit. Cause: via4 was
   painted in the top cell over the unit cell's top-plate contact (mimcc),
   and Magic can't stack via4 on it. Fix: an m4 tab from each top plate into
   the gap below the unit, via4 there. Run: Magic DRC inside the build script.
2. **M4 gate strap too close to a source via.** Symptom: met1.2 (m1 spacing
   0.12 < 0.14 um) at M4's right side. Cause: the m1 strap joining M4's top and
   bottom gate contacts sat 0.3 um from the last source strip, whose via1
   widens its m1 to 0.36 um. Fix: strap moved 0.05 um out. Same run.
3. **Ring strap a sliver short.** Symptom: met1.1 (m1 width) at the corner of
   M3's n-tap ring. Cause: the strap from the ring to vdd was 0.2 um high,
   the ring's m1 0.23 um, leaving a 0.03 um notch. Fix: straps drawn to the
   rings' exact m1 height. Same run.
4. **Devices without bottom gate contacts shift.** Symptom: found while
   fixing 3: with `botc 0` the kit's generator centres the guard ring, not the
   device, so the fingers sit 0.155 um (nfet) or 0.18 um (pfet) below the cell
   origin and the ring's m1 moves up. Fix: M1, M3 and M5 placed that much
   higher; their straps follow the moved rings. Run: the generated cells
   read back as .mag.
5. **R1 and R2 extracted as res_generic_po.** Symptom: LVS "res_generic_po:
   2 in the layout, 0 in the schematic; res_high_po: 0 in the layout, 2 in the
   schematic". Cause: the GDS had no RPM layer (86/20): the script ran
   `drc style drc(full)` before `gds write`, and that style loads its own CIF
   output style, which writes no RPM. Fix: GDS written first (the script now
   runs no DRC; signoff does). Run: `signoff extract signoff/tia_core.toml tia_core`.
6. **Port labels on vias.** Symptom: Magic moved the labels vbn_cas, vbn_x
   and vbn_xc from metal2 onto via1. Cause: the label points sat on the gate
   vias. Fix: labels moved beside the vias. Run: the build log.
7. **The ac bench on the extracted core.** Symptom: `signoff sim
   signoff/tia_core.toml ac` with a deck that includes benches/ac.spice:
   "no such device or model name m.xdut.xcore.xm2...". Cause: the ac bench's
   room figures read device probes inside the core, which extraction
   renames. Fix: benches/core_ac.spice runs the ac sweep alone on the common
   set-up.
