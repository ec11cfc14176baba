#!/bin/sh
set -eu
study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../../.." && pwd)
. "$study/../../study.sh"

design_cells

# One folder for NAME at PROCESS, PASSIVES (res and cap), TEMP, VDD and
# the TopMetal1 and TopMetal2 sheets, holding the deck of BENCH, with the
# corner written as signoff writes its header.
deck() {
  name=$1
  bench=$2
  mkdir -p "$name/$bench"
  cp .spiceinit "$name/$bench/"
  {
    echo "$bench bench of lna_uwb at $name"
    header "$3" "$4" "$5" "$6" "$7" "$8" 0
    sed -e 1d "$root/benches/$bench.sp"
  } > "$name/$bench/run.cir"
}

# NAME's value of FIGURE in LOG
figure() {
  awk -v figure="$2" '$1 == figure && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$1" || {
    echo "$1 has no $2" >&2
    exit 1
  }
}

# ngspice on the deck of BENCH at NAME
simulate() {
  if ! (cd "$1/$2" && ngspice -b run.cir > run.log 2>&1 < /dev/null); then
    echo "ngspice failed on $run/$1/$2/run.cir" >&2
    exit 1
  fi
}

# The three benches at one crossing; prints the worst S11 and S21 in the
# band, the least mu, NF and its frequency, IIP3 with its pair and the
# level each pair was read at, and the seconds of the noise run and of the
# im3 runs.
crossing() {
  name=$1
  shift
  for bench in sp noise im3; do
    deck "$name" $bench "$@"
  done

  simulate "$name" sp
  start=$(date +%s.%N)
  simulate "$name" noise
  middle=$(date +%s.%N)
  simulate "$name" im3
  if ! SIGNOFF_DIR="$run/$name/im3" tclsh "$root/benches/im3.tcl" > "$name/im3/post.log" 2>&1; then
    echo "the im3 post script failed on $run/$name/im3, see post.log" >&2
    exit 1
  fi
  end=$(date +%s.%N)

  s11=$(figure "$name/sp/run.log" s11_max_db) || exit 1
  s21=$(figure "$name/sp/run.log" s21_min_db) || exit 1
  mu=$(figure "$name/sp/run.log" mu_min) || exit 1
  nf=$(figure "$name/noise/run.log" nf_max_db) || exit 1
  nf_at=$(figure "$name/noise/run.log" nf_max_at_ghz) || exit 1
  iip3=$(figure "$name/im3/post.log" iip3_dbm) || exit 1
  iip3_at=$(figure "$name/im3/post.log" iip3_at_ghz) || exit 1
  levels=$(awk '$1 ~ /^iip3_pair[0-9]+_level_dbm$/ { line = line (line == "" ? "" : " ") $3 } END { print line }' "$name/im3/post.log")
  printf '%-12s %-3s %-4s %4s %5s %7.2f %6.2f %6.3f %5.2f %5.2f %6.2f %5.2f %-12s %5.1f %5.1f\n' \
    "$name" "$1" "$2" "$3" "$4" "$s11" "$s21" "$mu" "$nf" "$nf_at" "$iip3" "$iip3_at" "$levels" \
    "$(echo "$middle - $start" | bc)" "$(echo "$end - $middle" | bc)"
}

echo "S11, S21 and NF in dB at their worst points from 3.1 to 5 GHz, the least mu from 0.1 to"
echo "20 GHz, IIP3 in dBm at the worst side of the worst tone pair, the level in dBm each pair was"
echo "read at, and the seconds of the noise run and of the im3 runs with the post script"
printf '%-12s %-3s %-4s %4s %5s %7s %6s %6s %5s %5s %6s %5s %-12s %5s %5s\n' \
  run mos res temp vdd S11 S21 mu NF GHz IIP3 GHz levels noise im3

# the corners of the specification
crossing tt tt typ 27 1.2 0.018 0.011
crossing ss_hot ss wcs 85 1.14 0.021 0.015
crossing ff_cold ff bcs -40 1.26 0.015 0.007

# the crossings of its ranges
crossing ss_cold ss wcs -40 1.14 0.021 0.015
crossing ff_hot_low ff bcs 85 1.14 0.015 0.007
crossing ss_hot_bcs ss bcs 85 1.14 0.015 0.007
crossing ff_cold_wcs ff wcs -40 1.26 0.021 0.015
