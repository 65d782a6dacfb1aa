#!/usr/bin/env bash
# =====================================================================
# build_cosim.sh
# Builds the gotrim_fsm Verilator model for d_cosim
# =====================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTPUT_DIR" >&2
    exit 2
fi

rtl_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
out_dir=$1
vlnggen=/usr/local/share/ngspice/scripts/vlnggen
top=gotrim_fsm_cosim
sources=("$rtl_dir/gotrim_fsm.sv" "$rtl_dir/$top.sv")

fail() {
    echo "build_cosim: $*" >&2
    exit 1
}

# Compiler flags
# gcc 12 miscompiles under -march=native on some hosts, so any such flag
# inherited from the environment stops the build.
for flags in "${CFLAGS:-}" "${CXXFLAGS:-}" "${CPPFLAGS:-}"; do
    case "$flags" in
        *-march=native*) fail "-march=native found in the compiler flags" ;;
    esac
done

[ -f "$vlnggen" ] || fail "missing $vlnggen"
command -v verilator >/dev/null || fail "verilator not found"
command -v ngspice >/dev/null || fail "ngspice not found"

# Lint
verilator --lint-only -Wall --top-module "$top" "${sources[@]}" \
    || fail "lint failed"

# Clean build folder
# vlnggen refuses to run beside stale generated headers. It names its
# output after a source ending in .v, and these end in .sv, so the one
# shared object it leaves is found by listing and then renamed.
mkdir -p "$out_dir"
out_dir=$(cd "$out_dir" && pwd)
shopt -s nullglob dotglob
rm -rf "$out_dir"/*_obj_dir "$out_dir"/*.so \
       "$out_dir/inputs.h" "$out_dir/outputs.h" "$out_dir/inouts.h"

# Verilator and shared object
log="$out_dir/build_cosim.log"
(cd "$out_dir" && ngspice -- "$vlnggen" --top-module "$top" "${sources[@]}") \
    >"$log" 2>&1 || fail "vlnggen failed, see $log"

built=("$out_dir"/*.so)
[ ${#built[@]} -eq 1 ] || fail "expected one shared object, found ${#built[@]}, see $log"
if grep -q -- '-march=native' "$log"; then
    fail "-march=native used in the build, see $log"
fi
mv "${built[0]}" "$out_dir/$top.so"
symbols=$(nm -D "$out_dir/$top.so") || fail "cannot read $top.so"
grep -q ' T Cosim_setup' <<<"$symbols" || fail "$top.so exports no Cosim_setup"

echo "built $out_dir/$top.so"
