#!/bin/sh
set -eu
study=$(cd "$(dirname "$0")" && pwd)
. "$study/../../study.sh"

# figures of one log
figures() {
  log=$1
  shift
  awk -v names="$*" '
    $1 == "row" {
      for (i = 2; i <= NF; i++) {
        split($i, pair, "=")
        value[pair[1]] = pair[2]
      }
    }
    $2 == "=" { value[$1] = $3 }
    END {
      count = split(names, name, " ")
      for (i = 1; i <= count; i++) {
        if (value[name[i]] !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) {
          print FILENAME " has no " name[i] > "/dev/stderr"
          exit 1
        }
        line = line (i > 1 ? " " : "") value[name[i]]
      }
      print line
    }' "$log"
}

printf '%-28s %6s %5s %5s %5s %6s %5s %7s %7s %7s %7s %7s %7s\n' \
  case L_wire L_ext R_f I1 L_g R_in S11 S11 S11 gain gain gain
printf '%-28s %6s %5s %5s %5s %6s %5s %7s %7s %7s %7s %7s %7s\n' \
  '' nH nH ohm mA nH ohm 3.1G 4G 5G 3.1G 4G 5G

# Each src wire is 1 nH and 0.1 ohm, and n wires in parallel are entered as L/n and R/n.
while read -r name lwire rwire lext rfeedback; do
  printf '.param lw=%s rw=%s lx=%s rfb=%s\n' "$lwire" "$rwire" "$lext" "$rfeedback" > wire.inc
  if ! ngspice -b input_stage.cir > "$name.log" 2>&1 < /dev/null; then
    echo "ngspice failed on $name, see $run/$name.log" >&2
    exit 1
  fi
  cp wire.inc "$name.inc"
  values=$(figures "$name.log" i1 lg rin s11_3g1 s11_4g s11_5g gain_3g1 gain_4g gain_5g) || exit 1
  echo "$name $lwire $lext $rfeedback $values" | awk '{
    feedback = ($4 >= 1e9) ? "open" : sprintf("%.0f", $4)
    printf "%-28s %6.2f %5.2f %5s %5.2f %6.3f %5.1f %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f\n",
      $1, $2 * 1e9, $3 * 1e9, feedback, $5 * 1e3, $6 * 1e9, $7, $8, $9, $10, $11, $12, $13
  }'
done <<'CASES'
no_wire 1e-15 1e-6 0.35e-9 1e12
one_wire 1e-9 0.1 0.35e-9 1e12
two_wires 0.5e-9 0.05 0.35e-9 1e12
four_wires 0.25e-9 0.025 0.35e-9 1e12
four_wires_ext_0n1 0.25e-9 0.025 0.1e-9 1e12
wire_only 1e-9 0.1 1e-15 1e12
feedback_ls_0n1 1e-15 1e-6 0.1e-9 1500
feedback_ls_0n2 1e-15 1e-6 0.2e-9 1500
feedback_ls_0n35 1e-15 1e-6 0.35e-9 1500
feedback_four_wires 0.25e-9 0.025 0.35e-9 1500
feedback_four_wires_ext_0n1 0.25e-9 0.025 0.1e-9 1500
feedback_wire_only 1e-9 0.1 1e-15 1500
feedback_one_wire 1e-9 0.1 0.35e-9 1500
CASES
