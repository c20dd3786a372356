#!/usr/bin/env bash
# Crossing runs on the extracted core, from the repository's root after `make layout`
set -euo pipefail
config=runs/crossings/crossings.toml
out=runs/crossings/results.txt
parts=build/crossings/results
crossings="ss_cold_typical_passives ff_hot_low_supply ff_hot_high_passives ss_cold_low_passives ss_cold_scaled ff_hot_scaled"

signoff extract signoff/leith_rail_core.toml leith_rail_core leith_rail_bias

# netlists by corner: the extraction as it is, except at the two _scaled corners, where every
# res_xhigh_po length is taken to 0 C with high passives or 70 C with low ones; each cell must
# hold its bodies of spice/resistor_bodies.toml
for cell in leith_rail_core leith_rail_bias; do
  bodies=$(awk -v cell="$cell" '$1 == cell && $2 == "=" {print $3}' spice/resistor_bodies.toml)
  [ -n "$bodies" ] || { echo "$cell: no body count in spice/resistor_bodies.toml" >&2; exit 1; }
  for corner in ss_cold_typical_passives ff_hot_low_supply ff_hot_high_passives ss_cold_low_passives ss_cold ff_hot; do
    mkdir -p "build/crossings/$corner"
    cp "build/extracted/$cell.spice" "build/crossings/$corner/$cell.spice"
  done
  python3 spice/resistor_temperature.py "build/extracted/$cell.spice" "build/crossings/ss_cold_scaled/$cell.spice" 0 high "$bodies"
  python3 spice/resistor_temperature.py "build/extracted/$cell.spice" "build/crossings/ff_hot_scaled/$cell.spice" 70 low "$bodies"
done
mkdir -p "$parts"

# one ngspice run at a time for each bench, since a bench's run folder is shared by its corners
simulate() {
  local bench=$1 corner=$2 file=$3
  shift 3
  echo "## $bench at $corner $*" >> "$file"
  signoff sim "$config" "$bench" --corner "$corner" "$@" 2>&1 | grep -v '^Not a sign-off' >> "$file" \
    || echo "$bench at $corner: signoff sim exited non-zero" >> "$file"
}

for bench in static_start bias_start regulation loop psrr load_step startup ring; do
  (
    file=$parts/$bench.txt
    : > "$file"
    for corner in $crossings; do
      simulate "$bench" "$corner" "$file"
    done
    # static start at the two extreme corners too
    if [ "$bench" = static_start ]; then
      for corner in ss_cold ff_hot; do
        simulate static_start "$corner" "$file"
      done
    fi
    # phase margin over 30 mismatch samples with scaled resistors
    if [ "$bench" = loop ]; then
      for corner in ss_cold_scaled ff_hot_scaled; do
        simulate loop "$corner" "$file" --samples 30
      done
    fi
  ) &
done

# slow supply ramp at the two extreme corners, scaled and not
(
  file=$parts/slow_ramp.txt
  : > "$file"
  for corner in ss_cold ff_hot ss_cold_scaled ff_hot_scaled; do
    simulate slow_ramp "$corner" "$file"
  done
) &
wait

cat "$parts"/{static_start,bias_start,regulation,loop,psrr,load_step,startup,ring,slow_ramp}.txt > "$out"
