#!/bin/sh
set -eu
study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../../.." && pwd)
. "$study/../../study.sh"

# The sp bench as signoff runs it, with a result line of the figures that
# the tables need.
sed -e 1d -e '/^\.end$/d' \
  -e 's|^\.endc$|echo "result mu=$\&mu_rf_least at=$\&mu_rf_least_ghz s21=$\&s21_min_db s11=$\&s11_max_db"\n.endc|' \
  "$root/benches/sp.sp" > bench.inc

# corner.inc for NAME and SEED, as signoff writes its header; seed 0 is
# the nominal sample
corner() {
  case $1 in
    tt) set -- tt typ 27 1.2 "$2" ;;
    ss_hot) set -- ss wcs 85 1.14 "$2" ;;
    ff_cold) set -- ff bcs -40 1.26 "$2" ;;
  esac
  suffix=
  hbt=hbt_typ
  if [ "$5" -gt 0 ]; then
    suffix=_mismatch
    hbt=hbt_typ_mismatch
  fi
  {
    echo ".lib cornerMOSlv.lib mos_$1$suffix"
    echo ".lib cornerMOShv.lib mos_$1$suffix"
    echo ".lib cornerRES.lib res_$2$suffix"
    echo ".lib cornerCAP.lib cap_$2$suffix"
    echo ".lib cornerHBT.lib $hbt"
    echo ".lib cornerDIO.lib dio_$1"
    echo ".include sg13g2_bondpad.lib"
    echo ".option seed=$5"
    echo ".temp $3"
    echo ".param vdd=$4"
  } > corner.inc
}

# package.spice with COUNT vss downbonds for the totals of the design
# before the mend, or the committed model where COUNT is "committed", each
# vss downbond's self inductance times SCALE
package() {
  if [ "$1" = committed ]; then
    cp "$root/models/package.spice" package.spice
  else
    tclsh "$study/package.tcl" "$1" 2.41479e-09 4.67993e-10 > package.spice
  fi
  sed -E -i "s/^(Lvss[0-9]+ vss vss_wire[0-9]+) (\S+)$/\1 {$2*\2}/" package.spice
}

# One run of the deck for a corner and seed; prints mu, its frequency, S21
# and S11.
one() {
  corner "$1" "$2"
  line=$(result stability.cir "$3.log" 4) || exit 1
  echo "$line" | awk '{
    for (i = 2; i <= NF; i++) {
      split($i, pair, "=")
      value[pair[1]] = pair[2]
    }
    printf "%6.3f %6.2f %6.2f %6.2f", value["mu"], value["at"], value["s21"], value["s11"]
  }'
}

# cells.spice of the design before or after the mend, with EDIT applied
cells() {
  if [ "$1" = after ]; then
    design_cells
  else
    cp "$study/before_cells.spice" cells.spice
  fi
  if [ -n "$2" ]; then
    sed -E -i "$2" cells.spice
  fi
}

# edits of the cells
drain() {
  printf 's/^XM3 vdd_buf follower_gate/XM3 m3_drain follower_gate/; s/^(XRG vdd_buf follower_gate .*)/\\1\\nRdrain vdd_buf m3_drain %s%s/' "$1" "${2:-}"
}
stopper() {
  printf 's/^XM3 vdd_buf follower_gate/XM3 vdd_buf m3_gate/; s/^(XRG vdd_buf follower_gate .*)/\\1\\nRstop follower_gate m3_gate %s/' "$1"
}
grounded() {
  printf 's/^(%s.*) vss (lna_[a-z_]+|sg13_lv_nmos)/\\1 0 \\2/' "$1"
}
plain_buffer_supply() {
  printf 's/^XDECOUPLE_BUF vdd_buf vss lna_decoupling/XDECOUPLE_BUF vdd_buf vss lna_decoupling_buf/; s/^(\\.subckt lna_decoupling supply vss)/.subckt lna_decoupling_buf supply vss\\n%sXRD supply damped vss rsil w=2u l=2.73u b=0\\nXCD1 damped vss cap_cmim w=66.615u l=66.615u\\nXCD2 damped vss cap_cmim w=66.615u l=66.615u\\nXCD3 damped vss cap_cmim w=66.615u l=66.615u\\n.ends\\n\\1/' "$1"
}

# One row before the mend: the design of 08299ff with COUNT vss downbonds,
# each of SCALE times its inductance, EDIT on the cells and WIRE on the
# package.
before() {
  package "$2" "$3"
  if [ -n "${5:-}" ]; then
    sed -E -i "$5" package.spice
  fi
  cells before "$4"
  nominal=$(one ff_cold 0 "${1}_ff_cold") || exit 1
  sample=$(one ff_cold 15 "${1}_ff_cold_15") || exit 1
  hot=$(one ss_hot 0 "${1}_ss_hot") || exit 1
  echo "$1 $nominal $sample $hot" | awk '{printf "%-30s %6.3f %6.2f %6.2f %6.3f %6.2f %6.2f %6.2f\n", $1, $2, $3, $4, $6, $7, $12, $13}'
}

echo "Before the mend: the least mu above 1 GHz and its frequency, S21 in dB at ff_cold, on the nominal"
echo "sample and on sample 15, and S21 and S11 in dB on the nominal sample at ss_hot"
printf '%-30s %-20s %-13s %-13s\n' '' 'ff_cold nominal' 'ff_cold 15' 'ss_hot'
printf '%-30s %6s %6s %6s %6s %6s %6s %6s\n' run mu GHz S21 mu GHz S21 S11

# the paths, one at a time
before as_built 8 1 ''
before vss_without_inductance 8 1e-6 ''
before core_on_ground 8 1 "$(grounded XCORE)"
before m1_body_on_ground 8 1 "$(grounded XM1)"
before m2_body_on_ground 8 1 "$(grounded XM2)"
before buffer_on_ground 8 1 "$(grounded XBUFFER)"
before m3_body_on_ground 8 1 "$(grounded XM3)"
before vdd_buf_decoupling_on_ground 8 1 "$(grounded XDECOUPLE_BUF)"
before vdd_decoupling_on_ground 8 1 "$(grounded 'XDECOUPLE ')"
before bias_on_ground 8 1 "$(grounded XBIAS)"
before vb2_stiff_to_vss 8 1 's/^(XCORE .*)/\1\nCstiff vb2 vss 1n/'
before vb2_stiff_to_ground 8 1 's/^(XCORE .*)/\1\nCstiff vb2 0 1n/'
before rf_out_wire_removed 8 1 '' 's/^(Lrf_out rf_out rf_out_wire) .*/\1 1e-15/'
before vdd_buf_wire_removed 8 1 '' 's/^(Lvdd_buf vdd_buf vdd_buf_wire) .*/\1 1e-15/'
before vss_resistance_raised 8 1 '' 's/^(Rvss[0-9]+ vss_wire[0-9]+ 0) (\S+)$/\1 {\2+2}/'
before drain_20_bypassed_to_vss 8 1 "$(drain 20 '\nCdrain m3_drain vss 10p')"
before drain_20_bypassed_to_ground 8 1 "$(drain 20 '\nCdrain m3_drain 0 10p')"

# the mends
before gate_stopper_30 8 1 "$(stopper 30)"
before gate_stopper_50 8 1 "$(stopper 50)"
before gate_stopper_100 8 1 "$(stopper 100)"
before vdd_buf_plain_2p5 8 1 "$(plain_buffer_supply 'XCP supply vss cap_cmim w=40.8u l=40.8u\n')"
before vdd_buf_without_plain 8 1 "$(plain_buffer_supply '')"
before drain_10 8 1 "$(drain 10)"
before drain_20 8 1 "$(drain 20)"
before drain_30 8 1 "$(drain 30)"
before vss_10 10 1 ''
before vss_12 12 1 ''
before vss_16 16 1 ''
before vss_10_drain_20 10 1 "$(drain 20)"
before vss_12_drain_10 12 1 "$(drain 10)"

# the mends with each vss downbond's inductance 30 % higher
before drain_20_inductance_130 8 1.3 "$(drain 20)"
before vss_12_inductance_130 12 1.3 ''
before vss_12_drain_10_inductance_130 12 1.3 "$(drain 10)"

# One row after the mend: the committed design with each vss downbond at
# SCALE times its inductance and ADDED ohm more resistance, over the
# nominal sample and seeds 1 to 20 at CORNER; prints the least mu above
# 1 GHz with its sample and frequency, and the least S21.
after() {
  package committed "$1"
  sed -E -i "s/^(Rvss[0-9]+ vss_wire[0-9]+ 0) (\S+)$/\1 {\2+$2}/" package.spice
  cells after ''
  for seed in $(seq 0 20); do
    printf '%s ' "$seed"
    one "$3" "$seed" "after_$1_$2_$3_$seed" || exit 1
    echo
  done | awk -v scale="$1" -v added="$2" -v corner="$3" '
    NR == 1 || $2 < mu { mu = $2; at = $3; seed = $1 }
    NR == 1 || $4 < s21 { s21 = $4 }
    END {
      printf "%-6s %-6s %-8s %6.3f %7s %6.2f %6.2f\n", scale, added, corner, mu, (seed == 0 ? "nominal" : seed), at, s21
    }'
}

echo
echo "After the mend: the least mu above 1 GHz over the nominal sample and 20 mismatch samples, with"
echo "the sample and frequency where it falls, and the least S21 in dB, with each vss downbond's"
echo "inductance scaled and its resistance raised"
printf '%-6s %-6s %-8s %6s %7s %6s %6s\n' scale ohm corner mu sample GHz S21
for case in "1 0" "1.3 0" "1.5 0" "1 2"; do
  for corner in tt ss_hot ff_cold; do
    after $case "$corner"
  done
done
