#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd -P)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "usage: bash flow/run.sh WORK (or SIGNOFF_DIR set)" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not name the OpenROAD flow scripts' flow folder" >&2
  exit 1
fi

work=$(realpath -m "$work")
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*)
    echo "$work: the flow runs outside the source tree or under build/" >&2
    exit 2
    ;;
esac
mkdir -p "$work"

# a whole run each time, so that no stage is taken over from an earlier configuration
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# yosys makes the scratch folders of abc under TMPDIR, which is fixed here so
# that a caller's setting cannot stop synthesis
export TMPDIR=/tmp

cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "the flow failed, its log is $work/flow.log" >&2
  exit 1
fi

cd "$root"
python3 -m eldlogratio.flowreport "$work"
