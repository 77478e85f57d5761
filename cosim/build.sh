#!/bin/sh
# builds build/cosim/vanbor_ctrl.so for the d_cosim model vanbor_ctrl_sim
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
mkdir -p "$out"
cd "$out"
rm -rf _obj_dir .so vanbor_ctrl.so

# vlnggen names its output after the first *.v argument, and with .sv sources
# only it writes _obj_dir and .so, so the library is renamed afterwards
ngspice vlnggen -- --build-jobs 2 --top-module vanbor_ctrl_cosim \
  "$root/cosim/vanbor_ctrl_cosim.sv" "$root/rtl/vanbor_ctrl.sv"

test -f .so
mv .so vanbor_ctrl.so
echo "built $out/vanbor_ctrl.so"
