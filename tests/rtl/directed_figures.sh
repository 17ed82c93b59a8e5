#!/usr/bin/env bash
# Controller directed test as a figure
set -euo pipefail
log=$(mktemp)
trap 'rm -f "$log"' EXIT

echo "running the controller's directed test"
status=0
make -s rtl-test > "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  grep -E "FAIL|FATAL|error" "$log" | head -20 || true
fi
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1 || true)
if [ -z "$summary" ]; then
  tail -20 "$log"
  echo "the directed test printed no summary line"
  exit 1
fi
failed=${summary#*, }
failed=${failed% failed}
echo "$summary"

# A failed build or run with no failed check is a test that did not run to its end
if [ "$status" -ne 0 ] && [ "$failed" -eq 0 ]; then
  echo "make rtl-test exited with $status although no check failed"
  exit 1
fi
echo "failures = $failed"
