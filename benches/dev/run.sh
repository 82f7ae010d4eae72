#!/bin/sh
# Bring-up runner for the decks in benches/dev (not a sign-off bench).
#   benches/dev/run.sh DECK.sp CORNER      (from the repository's root; CORNER = tt|ss_hot|ff_cold,
#                                           or the crossings ss_cold|ff_hot)
# Writes build/dev/<deck>_<corner>/ with header.inc (the kit's models for the corner, the same
# .include lines as the kit's .lib section with the corner's resistor and capacitor sets, the
# temperature and a parameter vsup), netlist.inc (the small blocks and the kit's standard
# cells), a one-thread .spiceinit, and runs ngspice in batch mode there. Exits non-zero when
# ngspice fails or its log holds an error or a failed measurement.
set -e
deck=$1; corner=$2
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 2; }
[ -n "$PDK_ROOT" ] || { echo "PDK_ROOT unset" >&2; exit 2; }
case $corner in
  tt)      fet=tt; res=typical; cap=typical; rp=nom;  cp=nom;  temp=27;  vsup=1.8 ;;
  ss_hot)  fet=ss; res=high;    cap=high;    rp=high; cp=high; temp=125; vsup=1.71 ;;
  ff_cold) fet=ff; res=low;     cap=low;     rp=low;  cp=low;  temp=-40; vsup=1.89 ;;
  # crossings the specification's ranges allow, outside the three sign-off corners
  ss_cold) fet=ss; res=high;    cap=high;    rp=high; cp=high; temp=-40; vsup=1.71 ;;
  ff_hot)  fet=ff; res=low;     cap=low;     rp=low;  cp=low;  temp=125; vsup=1.71 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
root=$(pwd)
name=$(basename "$deck" .sp)_$corner
dir=build/dev/$name
rm -rf "$dir"; mkdir -p "$dir"
C=$PDK_ROOT/sky130A/libs.tech/combined
cat > "$dir/header.inc" <<EOT
* corner $corner: fet $fet, res $res, cap $cap, $temp C, $vsup V
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $C/continuous/parameters_fet_$fet.spice
.include $C/continuous/parameters_res_$rp.spice
.include $C/continuous/parameters_cap_$cp.spice
.include $C/continuous/models_global.spice
.include $C/continuous/models_fet.spice
.include $C/continuous/models_bjt.spice
.include $C/continuous/models_diodes.spice
.include $C/continuous/models_resistors.spice
.include $C/continuous/models_capacitors.spice
.include $C/corners/$fet.spice
.include $C/corners/$fet/specialized_cells.spice
.include $C/rescap/res_${res}__cap_${cap}.spice
.include $C/rescap/res_${res}__cap_${cap}__lin.spice
.temp $temp
.param vsup=$vsup
EOT
{
  for b in tv_refbuf tv_outbuf tv_loopcap tv_vcinit; do
    [ -f "$root/spice/$b.spice" ] && echo ".include $root/spice/$b.spice"
  done
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
} > "$dir/netlist.inc"
printf 'set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n' > "$dir/.spiceinit"
cp "$deck" "$dir/deck.sp"
# circuit files a deck includes by name (NAME.inc beside the decks)
for inc in "$(dirname "$deck")"/*.inc; do if [ -f "$inc" ]; then cp "$inc" "$dir/"; fi; done
cd "$dir"
rc=0
ngspice -b deck.sp > deck.log 2>&1 || rc=$?
grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' deck.log | grep -v -E '^(temp|tnom|vsup) ' || true
if [ $rc -ne 0 ]; then echo "ngspice exited $rc; see $dir/deck.log" >&2; exit 1; fi
if grep -qiE '^ *(error|fatal)|measure.*failed|failed to|timestep too small|singular matrix|could not find|unknown subckt' deck.log; then
  grep -iE '^ *(error|fatal)|measure.*failed|failed to|timestep too small|singular matrix|could not find|unknown subckt' deck.log | head >&2
  echo "errors in $dir/deck.log" >&2; exit 1
fi
