#!/usr/bin/env bash
# Controller directed test as a figure
set -euo pipefail
log=$(mktemp)
trap 'rm -f "$log"' EXIT

echo "running the controller's directed test"
if ! make -s rtl-test > "$log" 2>&1; then
  grep -E "FAIL|error" "$log" | head -20 || true
fi
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1)
if [ -z "$summary" ]; then
  tail -20 "$log"
  echo "the directed test printed no summary line"
  exit 1
fi
failed=${summary#*, }
failed=${failed% failed}
echo "$summary"
echo "failures = $failed"
