#!/bin/bash
# usage: tests/sar/run.sh [FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
folder=$(realpath -m "${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}")
mkdir -p "$folder"
rm -f "$folder/tb_trim_sar.vvp" "$folder/sar.log"

iverilog -g2012 -Wall -o "$folder/tb_trim_sar.vvp" \
  "$root/rtl/trim_sar.sv" "$root/tests/sar/tb_trim_sar.sv"
vvp -n "$folder/tb_trim_sar.vvp" >"$folder/sar.log" 2>&1 || {
  cat "$folder/sar.log"
  echo "the logic bench did not finish" >&2
  exit 1
}
cat "$folder/sar.log"

# A bench that ends without both counts has not run to its end.
for count in failures unknown_outputs; do
  if ! grep -Eq "^$count = [0-9]+$" "$folder/sar.log"; then
    echo "the logic bench printed no $count" >&2
    exit 1
  fi
done
