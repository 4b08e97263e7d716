#!/usr/bin/env bash
# Run the device points at the corners that bound headroom and linearity
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../../build/devices}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cp "$here/device_points.sp" "$work/"
export PDK=ihp-sg13g2
for point in "tt 1.2 27" "ss 1.08 105" "ss 1.08 -40" "ff 1.32 105"; do
  set -- $point
  echo "== $1, $2 V, $3 C"
  cat > "$work/corner.inc" <<INC
.lib $models/cornerMOSlv.lib mos_$1
.temp $3
.param vdd=$2 iin=90u
.option num_threads=1
INC
  (cd "$work" && ngspice -b device_points.sp 2>&1) | grep -E "current_ua|= " | grep -v "^Note"
done
