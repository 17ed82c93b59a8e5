#!/usr/bin/env bash
# Controller reset test and logic bench as figures
set -uo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$folder"
status=0

# Run one make target, show its progress and keep its log and exit status
run() {
  local target=$1 log=$2 figure=$3
  shift 3
  echo "== make $target $*"
  make -s "$target" LOGIC_DIR="$folder" "$@" 2>&1 | tee "$log" | grep -v -E "^\s*$figure\s*="
  echo "${PIPESTATUS[0]}" > "$log.status"
}

# Reset test
start=$SECONDS
run reset-test "$folder/reset.log" unknown_outputs
echo "reset test took $((SECONDS - start)) s"
python3 tests/logic/read_figure.py unknown_outputs \
  --run "$folder/reset.log" "$(cat "$folder/reset.log.status")" || status=1

# Logic bench, noiseless and then with the model's seeded noise
start=$SECONDS
run logic-test "$folder/noiseless.log" failures LOGIC_PLUSARGS=+noiseless
run logic-test "$folder/noise.log" failures
echo "logic bench took $((SECONDS - start)) s"
python3 tests/logic/read_figure.py failures \
  --run "$folder/noiseless.log" "$(cat "$folder/noiseless.log.status")" \
  --run "$folder/noise.log" "$(cat "$folder/noise.log.status")" || status=1

exit $status
