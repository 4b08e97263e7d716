#!/bin/sh
# Build the counter for d_cosim
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
out=${1:-$root/build/rtl}

# compile the wrapper and the counter into one vvp image
mkdir -p "$out"
echo "build.sh: compiling haygm_counter_cosim into $out"
iverilog -g2012 -Wall -s haygm_counter_cosim \
    -o "$out/haygm_counter_cosim.vvp" \
    "$here/haygm_counter_cosim.sv" "$here/haygm_counter.sv"
echo "build.sh: wrote $out/haygm_counter_cosim.vvp"
