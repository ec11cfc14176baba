#!/bin/sh
set -eu
study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../../.." && pwd)

# Check PART before study.sh empties the run folder, so that a mistyped
# argument does not throw away the last run's figures.
part=${1:-all}
case $part in
  design | contributors | options | all) ;;
  *)
    echo "usage: $0 [design | contributors | options | all]" >&2
    exit 1
    ;;
esac
. "$study/../../study.sh"

samples=${SAMPLES:-200}
contributor_samples=${CONTRIBUTOR_SAMPLES:-40}
jobs=${JOBS:-4}
ff_cold=$(corner ff_cold)

# The deck of the op bench at ff_cold and code 15 for CASE and SAMPLE, on
# the joined cells CELLS with the package model PACKAGE. header() writes
# the working tree's package and run/cells.spice, and both lines are
# swapped here.
deck() {
  folder=$1_sample$2
  mkdir -p "$folder"
  cp .spiceinit "$folder/"
  {
    echo "op bench of lna_uwb at ff_cold, code 15, $1, sample $2"
    header ${ff_cold#* } "$2" | sed \
      -e "s|^\.include $root/models/package\.spice\$|.include $4|" \
      -e "s|^\.include $run/cells\.spice\$|.include $3|"
    sed -e 1d -e 's/^\.param code=12$/.param code=15/' "$root/benches/op.sp"
  } > "$folder/run.cir"
  for line in ".param code=15" ".include $3" ".include $4"; do
    grep -qxF "$line" "$folder/run.cir" || {
      echo "$run/$folder/run.cir has no line $line" >&2
      exit 1
    }
  done
  echo "$folder"
}

# Copy the joined cells to CELLS with the kit's mismatch kept on the MOS
# instances of CELL whose names start with one of PREFIXES and whose model
# is MODEL, or either model when MODEL is any, and mm_ok=0 appended to
# every other MOS instance. The kept names go to kept.txt under GROUP.
contributor() {
  awk -v group="$1" -v cell="$2" -v prefixes="$3" -v model="$4" '
    BEGIN { count = split(toupper(prefixes), prefix, " ") }
    tolower($1) == ".subckt" { subckt = $2 }
    tolower($1) == ".ends" { subckt = "" }
    $1 ~ /^[Xx]/ {
      device = ""
      for (i = 2; i <= NF; i++) {
        if ($i == "sg13_lv_nmos" || $i == "sg13_lv_pmos") {
          device = $i
        }
      }
      if (device != "") {
        kept = 0
        if (subckt == cell && (model == "any" || device == model)) {
          for (i = 1; i <= count; i++) {
            if (index(toupper($1), prefix[i]) == 1) {
              kept = 1
            }
          }
        }
        if (kept) {
          names = names " " $1
        } else {
          $0 = $0 " mm_ok=0"
        }
      }
    }
    { print }
    END {
      if (names == "") {
        print "the group " group " matches no instance of " cell > "/dev/stderr"
        exit 1
      }
      print group names >> "kept.txt"
    }' cells.spice > "$1.spice"
}

# Apply the sed EXPRESSION to FILE and stop when it changes nothing, since
# the option would then run silently as the design as built.
edit() {
  sed -e "$2" "$1" > "$1.edited"
  if cmp -s "$1" "$1.edited"; then
    echo "$2 changes nothing in $1" >&2
    exit 1
  fi
  mv "$1.edited" "$1"
}

replica_split() {
  edit "$1" 's/^XMB \(.*\) w=8\.5u l=0\.13u ng=2$/XMB1 \1 w=4.25u l=0.13u ng=1\nXMB2 \1 w=4.25u l=0.13u ng=1/'
  edit "$1" 's/^XMC \(.*\) w=5\.11u l=0\.13u ng=2$/XMC1 \1 w=2.555u l=0.13u ng=1\nXMC2 \1 w=2.555u l=0.13u ng=1/'
}

# the runs of M1 that the layout draws
input_split() {
  edit "$1" 's/^XM1 \(.*\) w=399\.5u l=0\.13u ng=94$/XM1A \1 w=85u l=0.13u ng=20\nXM1B \1 w=229.5u l=0.13u ng=54\nXM1C \1 w=85u l=0.13u ng=20/'
}

# Four units of MB and its cascode with twice the PMOS output keep I1 and
# bring M1 over MB to 23.5.
larger_replica() {
  edit "$1" 's/^XMB \(.*\) w=8\.5u l=0\.13u ng=2$/XMB1 \1 w=4.25u l=0.13u ng=1\nXMB2 \1 w=4.25u l=0.13u ng=1\nXMB3 \1 w=4.25u l=0.13u ng=1\nXMB4 \1 w=4.25u l=0.13u ng=1/'
  edit "$1" 's/^XMC \(.*\) w=5\.11u l=0\.13u ng=2$/XMC1 \1 w=2.555u l=0.13u ng=1\nXMC2 \1 w=2.555u l=0.13u ng=1\nXMC3 \1 w=2.555u l=0.13u ng=1\nXMC4 \1 w=2.555u l=0.13u ng=1/'
  edit "$1" 's/^XPB \(.*\) w=80u l=1u ng=20$/XPB \1 w=160u l=1u ng=40/'
}

# A 35th unit in the reference diode and its switch lowers every code's
# current by 34/35.
lower_reference() {
  edit "$1" 's/^XMR \(.*\) w=10\.2u l=4u ng=34$/XMR \1 w=10.5u l=4u ng=35/'
  edit "$1" 's/^XSR \(.*\) w=17u l=0\.13u ng=34$/XSR \1 w=17.5u l=0.13u ng=35/'
}

# The options were weighed on the design of commit e6033fa, before the
# bias was mended, so they run on its cells and package model as stored in
# options/. The inductor model and the trim register are the working
# tree's, and the study stops when the inductor model is no longer the one
# of e6033fa.
option() {
  cp "$study/options/cells.spice" "$1.spice"
  case $1 in
    replica_split) replica_split "$1.spice" ;;
    input_split) input_split "$1.spice" ;;
    both_splits)
      replica_split "$1.spice"
      input_split "$1.spice"
      ;;
    larger_replica) larger_replica "$1.spice" ;;
    lower_reference) lower_reference "$1.spice" ;;
  esac
}

: > kept.txt
{
  if [ "$part" = design ] || [ "$part" = all ]; then
    design_cells
    for sample in $(seq 1 "$samples"); do
      deck design "$sample" "$run/cells.spice" "$root/models/package.spice"
    done
  fi

  if [ "$part" = contributors ] || [ "$part" = all ]; then
    design_cells
    contributor replica lna_core "XMB XMC" any
    contributor input lna_core "XM1 XM2" any
    contributor nmos_mirror lna_bias X sg13_lv_nmos
    contributor pmos_mirror lna_bias X sg13_lv_pmos
    for group in replica input nmos_mirror pmos_mirror; do
      for sample in $(seq 1 "$contributor_samples"); do
        deck "$group" "$sample" "$run/$group.spice" "$root/models/package.spice"
      done
    done
  fi

  if [ "$part" = options ] || [ "$part" = all ]; then
    git -C "$root" diff --quiet e6033fa -- models/inductor2.lib || {
      echo "models/inductor2.lib differs from e6033fa's; store that one in options/ for the options" >&2
      exit 1
    }
    for name in as_built replica_split input_split both_splits larger_replica lower_reference; do
      option "$name"
      for sample in $(seq 1 "$samples"); do
        deck "$name" "$sample" "$run/$name.spice" "$study/options/package.spice"
      done
    done
  fi
} > folders.txt

if [ -s kept.txt ]; then
  echo "mismatch kept on"
  cat kept.txt
  echo
fi

# one ngspice thread a run, each in its own folder
xargs -P "$jobs" -n 1 sh -c '
  cd "$0" || exit 1
  ngspice -b run.cir > run.log 2>&1 < /dev/null || { echo "ngspice failed in $0" >&2; exit 1; }
' < folders.txt

# case, sample, core current and buffer current, one line a run
echo "case sample core_ma buffer_ma" > figures.txt
while read -r folder; do
  awk -v folder="$folder" '
    $2 == "=" && ($1 == "core_current_ma" || $1 == "buffer_current_ma") { value[$1] = $3 }
    END {
      if (!("core_current_ma" in value) || !("buffer_current_ma" in value)) {
        print folder "/run.log lacks a current" > "/dev/stderr"
        exit 1
      }
      split(folder, part, "_sample")
      print part[1], part[2], value["core_current_ma"], value["buffer_current_ma"]
    }' "$folder/run.log"
done < folders.txt >> figures.txt

# mean, sigma, the highest sample and mean plus three sigma of the core
# and buffer currents for each case
echo "ff_cold, code 15, currents in mA"
echo "case samples core_mean core_sigma core_highest core_sample core_mean_3sigma buffer_mean buffer_sigma buffer_highest buffer_sample buffer_mean_3sigma"
awk 'NR > 1 {
  if (!($1 in n)) {
    order[++cases] = $1
  }
  n[$1]++
  for (i = 3; i <= 4; i++) {
    key = $1 SUBSEP i
    sum[key] += $i
    square[key] += $i * $i
    if (!(key in high) || $i > high[key]) {
      high[key] = $i
      highest[key] = $2
    }
  }
}
END {
  for (c = 1; c <= cases; c++) {
    name = order[c]
    printf "%s %d", name, n[name]
    for (i = 3; i <= 4; i++) {
      key = name SUBSEP i
      mean = sum[key] / n[name]
      sigma = sqrt((square[key] - n[name] * mean * mean) / (n[name] - 1))
      printf " %.3f %.3f %.3f %d %.3f", mean, sigma, high[key], highest[key], mean + 3 * sigma
    }
    printf "\n"
  }
}' figures.txt
