#!/bin/bash
# usage: flow/run.sh [WORK_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}/flow}")
cores=${NUM_CORES:-2}
results=$work/results/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Only the flow's own folders are emptied, in case the folder holds more.
mkdir -p "$work"
rm -rf "$work"/{results,logs,reports,objects} "$work"/flow.log "$work"/sta_*.log
started=$SECONDS

# FLOW
# The flow's own output stays in flow.log. Its lines could otherwise be read
# as figures or errors by whatever runs this script.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" | sed 's/^/flow: /' >&2
  echo "the flow failed; see $work/flow.log" >&2
  exit 1
fi
flow_seconds=$((SECONDS - started))

# SIGN-OFF TIMING
# One Liberty corner a session, on the routed design and its extracted wiring.
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TRIM_LIB=$lib TRIM_RESULTS=$results TRIM_PLATFORM=$platform TRIM_CORNER=$corner \
    TRIM_SDC=$root/flow/trim_sar.sdc \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 || {
      echo "OpenSTA failed at the $corner corner; see $work/sta_$corner.log" >&2
      exit 1
    }
done

# FIGURES
python3 - "$logs" "$work" "$flow_seconds" <<'PYTHON'
import json, math, re, sys
from pathlib import Path

logs, work = map(Path, sys.argv[1:3])
seconds = int(sys.argv[3])

def metric(path, key):
    value = json.loads(path.read_text()).get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"{key} in {path} is not a number")
    return value

def slack(corner):
    text = (work / f"sta_{corner}.log").read_text()
    found = re.findall(r"^worst_(setup|hold)_ns (\S+)$", text, re.M)
    values = dict(found)
    if set(values) != {"setup", "hold"}:
        sys.exit(f"no setup and hold slack in sta_{corner}.log")
    return values

drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
area = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")

print(f"route_violations = {drc + antenna:g}")
for corner in ("slow", "fast"):
    values = slack(corner)
    setup, hold = float(values["setup"]), float(values["hold"])
    # An unconstrained design reports a slack of about 1e30.
    if not all(math.isfinite(value) and abs(value) < 10 for value in (setup, hold)):
        sys.exit(f"the {corner} corner's slack is not a timed figure")
    print(f"setup_{corner}_ns = {setup:.4f}")
    print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
print(f"cell_count = {cells:g}")
print(f"cell_area_um2 = {area:g}")
print(f"flow_seconds = {seconds}")
PYTHON
