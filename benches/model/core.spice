* model bench, part 2a: the core alone at each gain setting, each port held
* by a source at the whole receiver's operating point (the .param lines that
* model/extract.py writes from part 1). One port of a copy
* carries an AC volt; the currents into the held ports give the core's
* parameters, read at 10 kHz (conductances) and 1 MHz (capacitances). Each
* held core carries the estimated wire loads of spice/tia.spice on its ports.
* Filled in and run by model/extract.py from the project's root.
.include @HEADER@
.include @NETLIST@
.include @OPS@

* ---- tia_core: at each gain setting five copies (their lines written by
* model/extract.py); copy e_P drives port P (x and xc2 joined), the others held,
* the gain pins at the setting's thermometer code ----
.subckt core_held vdd gb cas vx vxc e_in=0 e_d1=0 e_g2=0 e_x=0 e_o1=0 setting=100
+ v_in=0 v_d1=0 v_g2=0 v_x=0 v_o1=0
Vin  in  0 dc {v_in}  ac {e_in}
Vd1  d1  0 dc {v_d1}  ac {e_d1}
Vg2  g2  0 dc {v_g2}  ac {e_g2}
Vx   x   0 dc {v_x}   ac {e_x}
Vo1  o1  0 dc {v_o1}  ac {e_o1}
Vgn1 gn1 0 {setting >= 50 ? vdd : 0}
Vgn2 gn2 0 {setting >= 100 ? vdd : 0}
Vgn3 gn3 0 {setting >= 200 ? vdd : 0}
Vgn4 gn4 0 {setting >= 500 ? vdd : 0}
Xc vdd 0 in d1 g2 x x o1 gb cas vx vxc gn1 gn2 gn3 gn4 tia_core
@WIRES@
.ends core_held
Vdd vdd 0 {vdd}
Vgb gb 0 {op_gb}
Vcas cas 0 {op_cas}
Vvx vx 0 {op_vx}
Vvxc vxc 0 {op_vxc}
@CORES@
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 1 1e4 1e6
* currents into each held port (minus the source's branch current)
@COREDATA@
.endc
.end
