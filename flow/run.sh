#!/usr/bin/env bash
set -euo pipefail

root=$PWD
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$folder/orfs
rm -rf "$work"
mkdir -p "$work/home"

# The flow writes only under WORK_HOME. HOME points there too, because the
# tools may keep settings in it and it can be empty where the flow runs.
export HOME=$work/home
export LOGIC_ROOT=$root

if ! make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" KLAYOUT_CMD="$(command -v klayout)" \
    finish > "$folder/flow.log" 2>&1; then
  tail -n 40 "$folder/flow.log" >&2
  echo "flow: the flow failed; its log is $folder/flow.log" >&2
  exit 1
fi

exec python3 -m adcmeas.flow "$work"
