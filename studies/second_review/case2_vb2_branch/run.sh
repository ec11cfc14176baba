#!/bin/sh
set -eu
samples=30
target=0.300
study=$(cd "$(dirname "$0")" && pwd)
. "$study/../../study.sh"

# one ngspice run and its result line
simulate() {
  result "$1" "$2" 11
}

# bisection on the width that sets vds1
tune() {
  deck=$1
  low=$2
  high=$3
  handle=$4
  rising=$5
  step=1
  while [ "$step" -le 14 ]; do
    middle=$(awk -v low="$low" -v high="$high" 'BEGIN { printf "%.17g", 0.5 * (low + high) }')
    case $handle in
      wfeed) awk -v w="$middle" 'BEGIN { printf ".param wfeed=%.4gu wlow=2u\n", w }' > sizes.inc ;;
      wlow) awk -v w="$middle" 'BEGIN { printf ".param wfeed=18.6u wlow=%.4gu\n", w }' > sizes.inc ;;
    esac
    line=$(simulate "$deck" "tune_${handle}_$step.log") || exit 1
    below=$(echo "$line" | awk -v target="$target" '{
      for (i = 2; i <= NF; i++) {
        split($i, pair, "=")
        if (pair[1] == "vds1") print (pair[2] < target) ? 1 : 0
      }
    }')
    if [ "$below" = "$rising" ]; then
      low=$middle
    else
      high=$middle
    fi
    step=$((step + 1))
  done
  awk -v low="$low" -v high="$high" 'BEGIN { printf "%.4g", 0.5 * (low + high) }'
}

# tuning at tt, nominal
# The plan's branch sets vb2 only through the feed current, so its handle is the feed width.
cp corner_tt.inc corner.inc
echo "* nominal" > seed.inc
wfeed=$(tune vb2_plan.cir 18.6 30.0 wfeed 1) || exit 1
echo ".param wfeed=${wfeed}u wlow=2u" > sizes_plan.inc
wlow=$(tune vb2_fix.cir 0.5 10.0 wlow 0) || exit 1
echo ".param wfeed=18.6u wlow=${wlow}u" > sizes_fix.inc

# plan with the feed equal to I_B
cp sizes_plan_equal.inc sizes.inc
: > untuned.txt
for corner in tt ss_hot; do
  cp "corner_$corner.inc" corner.inc
  line=$(simulate vb2_plan.cir "plan_equal_feed_${corner}_nominal.log") || exit 1
  echo "plan_equal_feed $corner nominal $line" >> untuned.txt
done

# nominal and mismatch samples
: > results.txt
for variant in plan fix; do
  cp "sizes_$variant.inc" sizes.inc
  for corner in tt ss_hot; do
    cp "corner_$corner.inc" corner.inc
    echo "* nominal" > seed.inc
    line=$(simulate "vb2_$variant.cir" "${variant}_${corner}_nominal.log") || exit 1
    echo "$variant $corner nominal $line" >> results.txt

    # Fix the draws with .option seed in an include, because -D rndseed did not fix them in this ngspice build.
    cp "corner_${corner}_mismatch.inc" corner.inc
    seed=1
    while [ "$seed" -le "$samples" ]; do
      echo ".option seed=$seed" > seed.inc
      line=$(simulate "vb2_$variant.cir" "${variant}_${corner}_seed$seed.log") || exit 1
      echo "$variant $corner $seed $line" >> results.txt
      seed=$((seed + 1))
    done
  done
done

# tables
echo "tuned at tt, nominal: wfeed $wfeed um in the plan, wlow $wlow um in the fix"
echo
echo "plan with the feed equal to I_B, nominal"
awk '
  BEGIN { printf "  %-8s %9s %9s %9s %9s %9s %9s\n", "corner", "vb2 mV", "vds1 mV", "vds2 mV", "vdsat1 mV", "i1 uA", "gain dB" }
  {
    for (i = 5; i <= NF; i++) {
      split($i, pair, "=")
      value[pair[1]] = pair[2]
    }
    printf "  %-8s %9.2f %9.2f %9.2f %9.2f %9.2f %9.2f\n", $2, value["vb2"] * 1e3, value["vds1"] * 1e3,
      value["vds2"] * 1e3, value["vdsat1"] * 1e3, value["i1"] * 1e6, value["gain"]
  }' untuned.txt
echo
awk '
  BEGIN {
    split("vb2 vds1 vds2 margin1 margin2 i1 gain", names, " ")
    split("mV mV mV mV mV uA dB", units, " ")
    split("1e3 1e3 1e3 1e3 1e3 1e6 1", scales, " ")
  }
  {
    key = $1 " " $2
    if (!(key in count)) order[++keys] = key
    for (i = 5; i <= NF; i++) {
      split($i, pair, "=")
      value[pair[1]] = pair[2]
    }
    value["margin1"] = value["vds1"] - value["vdsat1"]
    value["margin2"] = value["vds2"] - value["vdsat2"]
    if ($3 == "nominal") {
      count[key] = 0
      for (n in value) nominal[key, n] = value[n]
      next
    }
    sample = ++count[key]
    for (n in value) data[key, n, sample] = value[n]
  }
  END {
    for (k = 1; k <= keys; k++) {
      key = order[k]
      total = count[key]
      print key ": " total " samples"
      for (j = 1; j <= 7; j++) {
        n = names[j]
        scale = scales[j]
        sum = 0
        low = high = data[key, n, 1]
        for (s = 1; s <= total; s++) {
          x = data[key, n, s]
          sum += x
          if (x < low) low = x
          if (x > high) high = x
        }
        mean = sum / total
        squares = 0
        for (s = 1; s <= total; s++) squares += (data[key, n, s] - mean) ^ 2
        sigma = sqrt(squares / (total - 1))
        printf "  %-8s nominal %9.2f  min %9.2f  max %9.2f  sigma %8.2f %s\n", n,
          nominal[key, n] * scale, low * scale, high * scale, sigma * scale, units[j]
      }
      out1 = out2 = 0
      loss = ""
      for (s = 1; s <= total; s++) {
        if (data[key, "margin1", s] < 0) out1++
        if (data[key, "margin2", s] < 0) out2++
        drop = nominal[key, "gain"] - data[key, "gain", s]
        if (loss == "" || drop > loss) loss = drop
      }
      printf "  M1 below vdsat in %d, M2 below vdsat in %d, gain loss from nominal up to %.2f dB\n", out1, out2, loss
    }
  }' results.txt
