#!/bin/sh
set -eu
study=$(cd "$(dirname "$0")" && pwd)
. "$study/../../study.sh"

# One unit of the binary mirror's NMOS at L, 0.3 um wide, as a diode at its
# share of iref, and a second unit beside it with its drain swept: the
# output's current over the diode's at each drain voltage, at tt.
unit() {
  name=nmos_$1
  mkdir -p "$name"
  cp .spiceinit "$name/"
  cat > "$name/run.cir" <<DECK
mirror unit at L $1 um
.lib cornerMOSlv.lib mos_tt
.temp 27
idiode 0 diode dc {50u / 34}
xdiode diode diode 0 0 sg13_lv_nmos w=0.3u l=$1u ng=1
voutput output 0 dc 0.5
xoutput output diode 0 0 sg13_lv_nmos w=0.3u l=$1u ng=1
.control
op
let diode_v = v(diode)
print diode_v
dc voutput 0.3 0.8 0.1
let ratio = -i(voutput) / (50u / 34)
print ratio
.endc
.end
DECK
  (cd "$name" && ngspice -b run.cir > run.log 2>&1 < /dev/null) || {
    echo "ngspice failed on $run/$name/run.cir" >&2
    exit 1
  }
  diode=$(awk '$1 == "diode_v" { print $3 }' "$name/run.log")
  ratios=$(awk '$1 ~ /^[0-9]+$/ && NF == 3 { printf "%s%.4f", (n++ ? " " : ""), $3 }' "$name/run.log")
  if [ -z "$diode" ] || [ "$(echo "$ratios" | wc -w)" -ne 6 ]; then
    echo "$run/$name/run.log lacks its figures" >&2
    exit 1
  fi
  printf '%-6s %-8.4f %s\n' "$1" "$diode" "$ratios"
}

echo "output current over the diode's at V_DS of 0.3 to 0.8 V, NMOS unit 0.3 um wide at 1.47 uA, tt"
printf '%-6s %-8s %s\n' "L (um)" "V_GS (V)" "0.3 0.4 0.5 0.6 0.7 0.8 V"
unit 0.5
unit 1
unit 4
