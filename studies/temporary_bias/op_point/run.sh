#!/bin/sh
set -eu
study=$(cd "$(dirname "$0")" && pwd)
. "$study/../../study.sh"

printf '%-8s %9s %9s %9s %9s %9s\n' corner core I1 buffer "V_DS M1" "V_DS M2"
printf '%-8s %9s %9s %9s %9s %9s\n' '' mA mA mA V V
for corner in tt ss_hot ff_cold; do
  cp "corner_$corner.inc" corner.inc
  line=$(result op_point.cir "$corner.log" 5) || exit 1
  echo "$corner $line" | awk '{
    for (i = 3; i <= NF; i++) {
      split($i, pair, "=")
      value[pair[1]] = pair[2]
    }
    printf "%-8s %9.3f %9.3f %9.3f %9.3f %9.3f\n", $1, value["core"] * 1e3, value["i1"] * 1e3, value["buffer"] * 1e3,
      value["m1_vds"], value["m2_vds"]
  }'
done
