#!/usr/bin/env bash
# Decimator through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# Start from an empty work folder
work=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log

# Run the flow on two cores and print each stage as it starts
start=$(date +%s)
echo "flow: ORFS in $work, log in $log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
    finish 2>&1 | tee "$log" | while IFS= read -r line; do
      case $line in
        "Running "*", stage "*) echo "flow: ${line##*, stage } at $(( $(date +%s) - start )) s" ;;
      esac
    done; then
  tail -n 20 "$log" >&2
  echo "flow: failed, see $log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Read the figures from the flow's reports
python3 -m haadelta.flow "$work"
