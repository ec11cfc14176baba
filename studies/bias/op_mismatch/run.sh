#!/bin/sh
set -eu
study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../../.." && pwd)
. "$study/../../study.sh"

design_cells
samples=${SAMPLES:-200}
jobs=${JOBS:-4}

# The deck of the op bench for NAME at PROCESS, PASSIVES, TEMP, VDD, the
# TopMetal sheets, trim CODE and SAMPLE, as signoff writes it; sample 0 is
# the nominal one. The device's own saturation margins are printed too,
# for the comparison with the post script's, with V_DS of M1, the legs'
# drains over the reference diode's, and the Vb2 feed's V_SD and current.
deck() {
  folder=$1_code$8_sample$9
  mkdir -p "$folder"
  cp .spiceinit "$folder/"
  {
    echo "op bench of lna_uwb at $1, code $8, sample $9"
    header "$2" "$3" "$4" "$5" "$6" "$7" "$9"
    sed -e 1d -e "s/^\.param code=12\$/.param code=$8/" -e '/^\.endc$/d' -e '/^\.end$/d' "$root/benches/op.sp"
    echo "let m1_device_mv = 1000 * (v(xdut.xcore.mid) - v(src) - @n.xdut.xcore.xm1_2.nsg13_lv_nmos[vdss])"
    echo "let m2_device_mv = 1000 * (v(xdut.out) - v(xdut.xcore.mid) - @n.xdut.xcore.xm2_2.nsg13_lv_nmos[vdss])"
    echo "let m1_current_ma = 1000 * i(vsense_src)"
    echo "let m1_vds_mv = 1000 * (v(xdut.xcore.mid) - v(src))"
    echo "let legs_over_reference_mv = 1000 * (v(xdut.xbias.pmos_gate) - v(iref))"
    echo "let feed_vsd_mv = 1000 * (v(vdd) - v(xdut.vb2))"
    echo "let feed_ua = 1e6 * @n.xdut.xbias.xpf.nsg13_lv_pmos[ids]"
    echo "print m1_device_mv m2_device_mv m1_current_ma m1_vds_mv legs_over_reference_mv feed_vsd_mv feed_ua"
    echo ".endc"
    echo ".end"
  } > "$folder/run.cir"
  echo "$folder $1"
}

# one line of figures for FOLDER: name, code, sample, core current, buffer
# current, I1, the device's margins of M1 and M2, the table margins, and
# the bias voltages and the feed
value() {
  awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") print "-"; else print value }' "$1"
}
row() {
  name=${1%%_code*}
  rest=${1#*_code}
  code=${rest%%_sample*}
  sample=${rest#*_sample}
  printf '%s %s %s' "$name" "$code" "$sample"
  for figure in core_current_ma buffer_current_ma m1_current_ma m1_device_mv m2_device_mv; do
    printf ' %s' "$(value "$1/run.log" $figure)"
  done
  for figure in m1_saturation_mv m2_saturation_mv; do
    printf ' %s' "$(value "$1/post.log" $figure)"
  done
  for figure in m1_vds_mv legs_over_reference_mv feed_vsd_mv feed_ua; do
    printf ' %s' "$(value "$1/run.log" $figure)"
  done
  printf '\n'
}

tt=$(corner tt)
ss_hot=$(corner ss_hot)
{
  for code in 12 15; do
    for sample in $(seq 0 "$samples"); do
      deck $tt $code $sample
      deck $ss_hot $code $sample
    done
    corners | awk '$1 != "tt" && $1 != "ss_hot"' | while read -r line; do
      deck $line $code 0
    done
  done
} > folders.txt

# The runs share out over JOBS workers, one ngspice thread each, in their
# own folders. The post script reads the gm/ID tables, which exist for the
# specification's corners only, so the crossings get the device's margins
# alone.
export root
xargs -P "$jobs" -n 2 sh -c '
  cd "$0" || exit 1
  ngspice -b run.cir > run.log 2>&1 < /dev/null || { echo "ngspice failed in $0" >&2; exit 1; }
  if [ -e "$root/data/$1.csv" ]; then
    SIGNOFF_DIR=$PWD SIGNOFF_CORNER=$1 tclsh "$root/benches/op.tcl" > post.log 2>&1 || { echo "the post script failed in $0" >&2; exit 1; }
  else
    : > post.log
  fi
' < folders.txt

echo "name code sample core_ma buffer_ma i1_ma m1_device_mv m2_device_mv m1_table_mv m2_table_mv m1_vds_mv legs_over_reference_mv feed_vsd_mv feed_ua" > figures.txt
while read -r folder corner; do
  row "$folder"
done < folders.txt >> figures.txt

# mean, sigma, the highest sample and mean plus three sigma of the core
# current, and the least margins, for each corner and code with samples
echo "corner code samples core_mean_ma core_sigma_ma highest_ma highest_sample mean_3sigma_ma least_m1_mv m1_sample least_m2_mv m2_sample"
awk '$3 != "sample" && $3 > 0 {
  key = $1 " " $2
  n[key]++
  sum[key] += $4
  square[key] += $4 * $4
  if (!(key in high) || $4 > high[key]) { high[key] = $4; highest[key] = $3 }
  if (!(key in m1) || $7 < m1[key]) { m1[key] = $7; m1s[key] = $3 }
  if (!(key in m2) || $8 < m2[key]) { m2[key] = $8; m2s[key] = $3 }
}
END {
  for (key in n) {
    mean = sum[key] / n[key]
    sigma = sqrt((square[key] - n[key] * mean * mean) / (n[key] - 1))
    printf "%s %d %.3f %.3f %.3f %d %.3f %.1f %d %.1f %d\n", key, n[key], mean, sigma, high[key], highest[key], mean + 3 * sigma, m1[key], m1s[key], m2[key], m2s[key]
  }
}' figures.txt | sort

echo
echo "nominal samples"
awk 'NR == 1 || $3 == 0' figures.txt
