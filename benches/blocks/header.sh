#!/bin/sh
# Prints the model header of one corner of the locked list (tt, ss_cold,
# ss_hot, ff_cold, ff_hot) for the block decks in this folder, which run
# outside signoff while a block is being designed. Loads the kit's
# continuous models, as signoff does, so a run starts in about a second.
# Usage: benches/blocks/header.sh CORNER > hdr.spice
set -e
c=${1:-tt}
case $c in
  tt)      p=tt; r=typical; k=typical; v=1.8;  t=27 ;;
  ss_cold) p=ss; r=high;    k=high;    v=1.62; t=0 ;;
  ss_hot)  p=ss; r=high;    k=high;    v=1.62; t=70 ;;
  ff_cold) p=ff; r=low;     k=low;     v=1.98; t=0 ;;
  ff_hot)  p=ff; r=low;     k=low;     v=1.98; t=70 ;;
  *) echo "unknown corner $c" >&2; exit 1 ;;
esac
case $r in typical) rp=nom ;; *) rp=$r ;; esac
case $k in typical) kp=nom ;; *) kp=$k ;; esac
d=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
cat <<HDR
* corner $c: $p, res $r, cap $k, $v V, $t C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $d/continuous/parameters_fet_$p.spice
.include $d/continuous/parameters_res_$rp.spice
.include $d/continuous/parameters_cap_$kp.spice
.include $d/continuous/models_global.spice
.include $d/continuous/models_fet.spice
.include $d/continuous/models_diodes.spice
.include $d/continuous/models_resistors.spice
.include $d/continuous/models_capacitors.spice
.include $d/corners/$p.spice
.include $d/corners/$p/specialized_cells.spice
.include $d/rescap/res_${r}__cap_${k}.spice
.include $d/rescap/res_${r}__cap_${k}__lin.spice
.temp $t
.param vdd=$v
HDR
