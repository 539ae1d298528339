#!/usr/bin/env bash
# Run the block benches at the range crossings (by hand, not in CI)
# CORNERS picks other crossings of benches/crossings.toml, with commas between them.
set -euo pipefail
cd "$(dirname "$0")/.."
corners="${CORNERS:-ss_cold_5v0,ff_hot_4v0,sf,fs,ff_passives_high,ss_passives_low,tt}"
for bench in "$@"; do
  echo "== $bench"
  signoff sim benches/crossings.toml "$bench" --corner "$corners" -j 2 --out "build/signoff/crossings.$bench" | grep -v "^Not a sign-off"
done
