"""Writes xschem/tia_core.sch from the device table below (the schematic is
generated: edit the table, then run `python3 tools/tia_core_sch.py xschem/tia_core.sch`
and `make netlist`). layout/tia_core.tcl draws the same unit counts."""
import sys

from schematic import N, NL, P, Table

# C1 units per section: S0 always on, S1-S4 switched by gain1-gain4. At 25 kOhm C1 is
# the off plates' capacitance to substrate, x's wiring and the switches' junctions
# alone (~2.3 pF extracted, G2), so S0 is empty and the other settings are set four
# times above it: G ~ 6.6 at 100 kOhm, with R2 shortened to match. S4 carries a few
# units more for the 500 kOhm setting's roll-off at 1 MHz.
SECTIONS = {0: 0, 1: 10, 2: 22, 3: 44, 4: 138}
C2_UNITS = 7
# main switch of each section: W (um) and fingers, R_on C_section <= 1/(2 pi 10 f_c)
SWITCH = {1: (8, 2), 2: (12, 2), 3: (20, 4), 4: (40, 8)}
# soft start of each section, a copy of M5 (W/L 1 at I2): W, L for ~0.4 I2 in all, each
# section emptied in ~20 us
SOFT = {1: (0.42, 16), 2: (0.42, 10), 3: (0.42, 5), 4: (1, 4)}

t = Table()
t.group("input stage")
t.m(N, 'M1', 's1', 'in', 'vss', 'vss', 400, 0.5, 40,
    "M1 input: 250 uA at gm/ID ~20 (gm1 ~5 mS) so its thermal noise x wC_in stays near 0.45 pA/rtHz; "
    "gate area 200 um2 for flicker at 100 kHz")
t.m(N, 'M4', 'd1', 'vbn_cas', 's1', 'vss', 100, 0.15, 10,
    "M4 cascode: short and wide so its source pole at s1 is far above the loop (gm4/C ~ GHz) and M1 Vds ~0.25 V")
t.m(P, 'M3', 'd1', 'vbp_gb', 'vdd', 'vdd', 80, 2, 8,
    "M3 gain-boost source: 4/5 of I1 (200 uA) at gm/ID ~3: long so its noise gm3 and flicker stay low, "
    "Vsd 0.5 V above its 0.3 V Vdsat")
t.r('R1', 'd1', 'vdd', 5.3, "R1 10 kOhm: carries 1/5 of I1 (50 uA, 0.5 V); sets A = gm1 R1 ~ 28")

t.group("follower and output")
t.c('Cc', 'g2', 'd1', 50,
    "Cc 5 pF: >> gate of M2 so d1 reaches g2 whole; with the pseudo-resistor its high-pass stays below f_L/10. "
    "Bottom plate (c1) on d1, the lower-impedance side")
t.m(NL, 'M2', 'out1', 'g2', 'xs', 'vss', 20, 0.5, 4,
    "M2 follower: I2 ~11 uA at gm/ID ~20 (gm2 ~210 uS) puts the loop pole gm2/(2pi(C1+C2)) near 2 MHz, "
    "f_c ~ T0 x that ~ 30 MHz; lvt for room under out1")
t.r('R2', 'out1', 'vdd', 19.5,
    "R2 20 kOhm: Zt = G R2 eta Ab ~ 100.5 dBOhm with G ~ 6.6 (extracted); V_R2 = I2 R2 ~ 0.21 V of output room")
t.m(N, 'M5c', 'xs', 'vbn_xc', 's5', 'vss', 4, 0.5, 1,
    "M5c cascode of the x sink: keeps r_x high so r_x C1 stays far below f_L (F7); holds M5 drain at ~0.3 V")
t.m(N, 'M5', 's5', 'vbn_x', 'vss', 'vss', 4, 4, 1,
    "M5 x sink: 11 uA at low gm/ID (~6, gm5 ~60 uS): its current noise reaches the input divided by G only, "
    "so keep gm5 small; long for matching and flicker")

t.group("follower series resistor: holds the loop's pole at the low gains")
t.r('Rsa', 'xm', 'xs', 6,
    "Rsa: in at 50 kOhm, where C_x is 2.4x smaller; with 1/gm2 it keeps gm2/C_x, so f_c stays near 30 MHz. "
    "Sunk current enters at xs, so no DC crosses it and x sits where it does at 100 kOhm")
t.r('Rsb', 'x', 'xm', 18, "Rsb: added at 25 kOhm (C_x 6x smaller); res_high_po like the reference, so gm2 R_s holds over corners")
t.m(P, 'Mba', 'x', 'gb2', 'xs', 'x', 120, 0.15, 24,
    "Mba: shorts R_s from 100 kOhm up. Its well is on x, not vdd: with x near 0.9 V at ss_cold the body "
    "effect would leave it a few kOhm; ~0.15 kOhm beside 1/gm2 ~5 kOhm")
t.m(N, 'Mbn', 'x', 'gain2', 'xs', 'vss', 20, 0.15, 4,
    "Mbn, Mbm: NMOS beside Mba and Mbb, for x low: after a 20 -> 0 uA ambient step the pseudo-resistor "
    "leaves g2, and x with it, ~0.4 V low for seconds (0.52 V at ss_cold), where the PMOS turn off")
t.m(P, 'Mbb', 'x', 'gb1', 'xm', 'x', 20, 0.15, 4, "Mbb: shorts Rsb at 50 kOhm, its well on x as Mba's")
t.m(N, 'Mbm', 'x', 'gain1', 'xm', 'vss', 8, 0.15, 2, "")

t.group("C1 and C2: one array of 0.5 pF units")
notes = {0: f"C1 S0: {SECTIONS[0]} units always on",
         1: f"C1 S1: {SECTIONS[1]} units, on from 50 kOhm",
         2: f"C1 S2: {SECTIONS[2]} units, on from 100 kOhm: with S1 and the off plates C1 ~19 pF extracted, "
            "G ~ 6.6, four times the 25 kOhm setting's",
         3: f"C1 S3: {SECTIONS[3]} units, on from 200 kOhm",
         4: f"C1 S4: {SECTIONS[4]} units, on at 500 kOhm (G ~ 25)"}
for k, units in SECTIONS.items():
    plate = 'vss' if k == 0 else f'p{k}'
    for i in range(units):
        t.c(f'C1_{k}_{i}', 'x', plate, 15.65, notes[k] if i == 0 else "")
for i in range(C2_UNITS):
    t.c(f'C2_{i}', 'in', 'xc2', 15.65,
        "C2: 7 units, 3.5 pF so the stacked train charge moves x <= 0.45 V at cap low (F3); "
        "top plate on in, bottom plate on the low-impedance x side" if i == 0 else "")

t.group("switch ramp bias")
t.m(N, 'Mrb', 'rd', 'vbn_x', 'vss', 'vss', 0.42, 4, 1, "Mrb: ~1 uA from M5's line (none while en is low) into the diode Mrd")
t.m(P, 'Mrd', 'rd', 'rd', 'vdd', 'vdd', 2, 1, 1, "Mrd PMOS diode in weak inversion: its copies Mrs carry ~25 nA")

for k, (width, fingers) in SWITCH.items():
    t.group(f"section {k} switch, gain{k}")
    first = k == 1
    t.m(N, f'Msw{k}', f'p{k}', f'gon{k}', 'vss', 'vss', width, 0.15, fingers,
        f"Msw{k}: section plate to vss, R_on ~{round(250/width)*10} Ohm at ss_cold")
    soft_w, soft_l = SOFT[k]
    t.m(N, f'Mss{k}', f'p{k}', f'sg{k}', 'vss', 'vss', soft_w, soft_l, 1,
        "Mss soft start, a copy of M5 sized to the section (0.02-0.25 I2): it pulls the held plate down "
        "first, so the follower gives the section's charge (C x ~1.1 V) within its range, ~0.4 I2 "
        "with all four sections at once" if first else "")
    t.m(N, f'Mpa{k}', 'vbn_x', f'gain{k}', f'sg{k}', 'vss', 0.42, 0.15, 1,
        "Mpa, Mpd: soft start's gate to M5's line, or to vss" if first else "")
    t.m(N, f'Mpd{k}', f'sg{k}', f'gb{k}', 'vss', 'vss', 0.42, 0.15, 1, "")
    t.m(P, f'Mhd{k}', f'p{k}', f'gain{k}', 'x', 'x', 1, 1, 1,
        "Mhd hold: an off plate rests at x's DC level, so a strong pulse cannot take it below vss (G1). "
        "Its well on x: with the body effect it could not bring a released plate back up within the "
        "20 us between pulses. Its current returns through the MIM, so x feels none of it" if first else "")
    t.m(P, f'Mip{k}', f'gb{k}', f'gain{k}', 'vdd', 'vdd', 1, 0.15, 1, "Mip, Min inverter" if first else "")
    t.m(N, f'Min{k}', f'gb{k}', f'gain{k}', 'vss', 'vss', 0.5, 0.15, 1, "")
    t.m(P, f'Mrs{k}', f'rs{k}', 'rd', 'vdd', 'vdd', 0.42, 20, 1,
        "Mrs starves the switch's pull-up to ~25 nA: the gate reaches the switch's threshold ~30 us "
        "after the edge, when the soft start has emptied the plate" if first else "")
    t.m(P, f'Mrp{k}', f'gon{k}', f'gb{k}', f'rs{k}', 'vdd', 0.42, 1, 1, "Mrp, Mrn ramp stage" if first else "")
    t.m(N, f'Mrn{k}', f'gon{k}', f'gb{k}', 'vss', 'vss', 0.42, 0.15, 1, "")
    t.m(P, f'Mcd{k}', 'vdd', f'gon{k}', 'vdd', 'vdd', 14, 14, 1,
        "Mcd gate capacitor ~1.6 pF, a PMOS to vdd: inverted while gon is under ~1.2 V, so the ramp is "
        "linear through the switch's threshold" if first else "")

PINS = [('iopin', 'vdd'), ('iopin', 'vss'), ('iopin', 'in'), ('iopin', 'd1'), ('iopin', 'g2'), ('iopin', 'x'),
        ('iopin', 'xc2'), ('opin', 'out1'), ('ipin', 'vbp_gb'), ('ipin', 'vbn_cas'), ('ipin', 'vbn_x'),
        ('ipin', 'vbn_xc'), ('ipin', 'gain1'), ('ipin', 'gain2'), ('ipin', 'gain3'), ('ipin', 'gain4')]

if __name__ == '__main__':
    count = t.write(sys.argv[1],
                    "tia_core: capacitive-feedback TIA core (M1/M4 + R1/M3 load, Cc, follower M2, C1/C2 feedback, R2, "
                    "cascoded x sink M5/M5c), C1 in four switched sections for 25-500 kOhm. Generated by "
                    "tools/tia_core_sch.py", PINS)
    print(count, 'devices')
