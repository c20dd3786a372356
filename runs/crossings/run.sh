#!/usr/bin/env bash
# Crossing runs on the extracted core, from the repository's root after `make layout`
set -euo pipefail
config=runs/crossings/crossings.toml
out=runs/crossings/results.txt

signoff extract signoff/leith_rail_core.toml leith_rail_core leith_rail_bias
python3 runs/crossings/prepare.py

: > "$out"
crossings="ss_cold_typical_passives ff_hot_low_supply ff_hot_high_passives ss_cold_low_passives ss_cold_scaled ff_hot_scaled"
for corner in $crossings; do
  for bench in static_start bias_start regulation loop psrr load_step startup ring; do
    echo "## $bench at $corner" >> "$out"
    signoff sim "$config" "$bench" --corner "$corner" 2>&1 | grep -v '^Not a sign-off' >> "$out" || echo "$bench at $corner: signoff sim exited non-zero" >> "$out"
  done
done

# slow supply ramp at the two extreme corners, scaled and not
for corner in ss_cold ff_hot ss_cold_scaled ff_hot_scaled; do
  echo "## slow_ramp at $corner" >> "$out"
  signoff sim "$config" slow_ramp --corner "$corner" 2>&1 | grep -v '^Not a sign-off' >> "$out" || echo "slow_ramp at $corner: signoff sim exited non-zero" >> "$out"
done

# phase margin over 30 mismatch samples with scaled resistors
for corner in ss_cold_scaled ff_hot_scaled; do
  echo "## loop at $corner, 30 samples" >> "$out"
  signoff sim "$config" loop --corner "$corner" --samples 30 2>&1 | grep -v '^Not a sign-off' >> "$out" || echo "loop at $corner: signoff sim exited non-zero" >> "$out"
done
