#!/bin/sh
set -eu
samples=40
target=6.70e-3
study=$(cd "$(dirname "$0")" && pwd)
. "$study/../../study.sh"

# one ngspice run, its figures in %.6g
simulate() {
  deck=$1
  seed=$2
  log=$3
  printf '.param lmirror=%su wdiode=%su wout=%su ibias=%su\n' "$lmirror" "$wdiode" \
    "$(awk -v w="$wout" 'BEGIN { printf "%.5g", w }')" \
    "$(awk -v i="$ibias" 'BEGIN { printf "%.5g", i }')" > mirror.inc
  if [ "$seed" = nominal ]; then
    cp corner_tt.inc corner.inc
    echo "* nominal" > seed.inc
  else
    # Fix the draws with .option seed in an include, because -D rndseed did not fix them in this ngspice build.
    cp corner_tt_mismatch.inc corner.inc
    echo ".option seed=$seed" > seed.inc
  fi
  result "$deck" "$log" 4 %.6g
}

# nominal and mismatch samples
: > results.txt
while read -r name deck knob lmirror wdiode wout ibias; do

  # Scale G, or the ideal I_B, so that code 12 gives the target I1.
  pass=1
  while [ "$pass" -le 4 ]; do
    line=$(simulate "$deck" nominal "${name}_scale$pass.log") || exit 1
    scaled=$(echo "$line" | awk -v knob="$(eval echo "\$$knob")" -v target="$target" '{
      split($1, pair, "=")
      printf "%.17g", knob * (target / pair[2])
    }')
    eval "$knob=$scaled"
    pass=$((pass + 1))
  done

  line=$(simulate "$deck" nominal "${name}_nominal.log") || exit 1
  value=$(eval echo "\$$knob")
  echo "$name nominal $knob=$(awk -v v="$value" 'BEGIN { printf "%.4g", v }') $line" >> results.txt
  seed=1
  while [ "$seed" -le "$samples" ]; do
    line=$(simulate "$deck" "$seed" "${name}_seed$seed.log") || exit 1
    echo "$name $seed $line" >> results.txt
    seed=$((seed + 1))
  done
done <<'VARIANTS'
mirror_l013 binary_mirror.cir wout 0.13 6.0 18.6 156.0
mirror_l050 binary_mirror.cir wout 0.5 23.1 71.5 156.0
ideal_ib ideal_mirror.cir ibias 0.13 6.0 18.6 156.0
VARIANTS

# tables
awk -v samples="$samples" -v target="$target" '
  function tail(z,   x, t, sum, i) {
    x = z / sqrt(2)
    t = 1 / (1 + 0.5 * (x < 0 ? -x : x))
    sum = 0
    for (i = 10; i >= 1; i--) sum = sum * t + coefficient[i]
    sum = t * exp(-x * x + sum)
    return 0.5 * (x >= 0 ? sum : 2 - sum)
  }

  BEGIN {
    # Use the Chebyshev fit of erfc from Numerical Recipes, because awk has no erfc. Its relative error is below 1.2e-7.
    split("-1.26551223 1.00002368 0.37409196 0.09678418 -0.18628806 0.27886807 -1.13520398 1.48851587 -0.82215223 0.17087277", coefficient, " ")
  }

  {
    name = $1
    if ($2 == "nominal") {
      order[++variants] = name
      split($3, pair, "=")
      knob[name] = pair[1]
      setting[name] = pair[2]
      first = 4
    } else {
      sample = ++count[name]
      first = 3
    }
    for (i = first; i <= NF; i++) {
      split($i, pair, "=")
      if ($2 == "nominal") nominal[name, pair[1]] = pair[2] * 1e3
      else data[name, pair[1], sample] = pair[2] * 1e3
    }
  }

  END {
    split("i1_12 i1_15 core_12 core_15", keys, " ")
    for (v = 1; v <= variants; v++) {
      name = order[v]
      total = count[name]
      if (total != samples) {
        print name " has " total " samples, not " samples > "/dev/stderr"
        exit 1
      }
      printf "%s: %s %s, %d samples\n", name, knob[name], setting[name], total
      for (k = 1; k <= 4; k++) {
        key = keys[k]
        sum = 0
        low = high = data[name, key, 1]
        for (s = 1; s <= total; s++) {
          x = data[name, key, s]
          sum += x
          if (x < low) low = x
          if (x > high) high = x
        }
        mean = sum / total
        squares = 0
        for (s = 1; s <= total; s++) squares += (data[name, key, s] - mean) ^ 2
        sigma = sqrt(squares / (total - 1))
        relative[name, key] = sigma / mean
        printf "  %-8s nominal %6.3f  mean %6.3f  sigma %5.3f mA (%4.2f %%)  min %6.3f  max %6.3f\n",
          key, nominal[name, key], mean, sigma, 100 * sigma / mean, low, high
      }
      over = 0
      for (s = 1; s <= total; s++) if (data[name, "core_15", s] > 8) over++
      printf "  core current above 8 mA at code 15 in %d of %d\n", over, total
    }

    # plan budget at code 15
    limit = 8.0
    step = 37 / 34
    spread = 0.04
    print ""
    printf "code 15 factor %.4f\n", step
    split("6.5 6.5 6.8 6.8", currents, " ")
    split("0.3 0.5 0.3 0.5", references, " ")
    for (c = 1; c <= 4; c++) {
      current = currents[c] * step
      core = current + references[c]
      z = (limit - core) / (spread * current)
      printf "I1 %s mA, reference %s mA: code 15 I1 %.3f, total %.3f, margin %.3f mA = %.2f sigma, ",
        currents[c], references[c], current, core, limit - core, z
      printf "dice over 8 mA %.1f %%, 20-sample row fails %.0f %%\n", 100 * tail(z), 100 * (1 - (1 - tail(z)) ^ 20)
    }
    printf "I_ref 50 uA, G 4, N 40 at code 12: I1 %.2f mA\n", 50e-3 * 4 * 40

    # simulated mirrors at code 15
    split("mirror_l013 mirror_l050", mirrors, " ")
    split("0.13 0.5", lengths, " ")
    for (m = 1; m <= 2; m++) {
      name = mirrors[m]
      factor = nominal[name, "i1_15"] / nominal[name, "i1_12"]
      reference = nominal[name, "core_15"] - nominal[name, "i1_15"]
      spread = relative[name, "core_15"]
      core = target * 1e3 * factor + reference
      z = (limit - core) / (spread * core)
      ceiling = limit / (1 + 3 * spread)
      printf "mirror L %s um: code 15 total %.3f mA, margin %.2f sigma, dice over 8 mA %.1f %%, ",
        lengths[m], core, z, 100 * tail(z)
      printf "3-sigma ceiling %.3f mA, code 12 I1 at most %.2f mA\n", ceiling, (ceiling - reference) / factor
    }

    # MB area for a 1.5 % sigma
    # Scale the sigma of I1 under the ideal I_B as one over the square root of the area, as the Pelgrom model does.
    area = (100 * relative["ideal_ib", "i1_12"] / 1.5) ^ 2
    printf "MB area for 1.5 %%: %.1f x, width %.0f um, N %.1f, I_B %.2f mA\n", area, 8.5 * area,
      340 / (8.5 * area), 6.7 / (340 / (8.5 * area))
  }' results.txt
