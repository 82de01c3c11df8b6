#!/bin/sh
# usage: benches/cosim/build.sh OUTDIR [CANCEL_DELAY] [icarus|verilator] [mash|settling] [DIV_DELAY_PS]
# Run from the repository root. Writes OUTDIR/mash_cosim.vvp (icarus, the
# default) or OUTDIR/mash_cosim.so (verilator) and prints its path. The
# settling image (icarus only) adds the stand-ins for the divider, retimer
# and window, with the divider's delay in ps, as OUTDIR/settling_cosim.vvp.
set -eu

if [ $# -lt 1 ] || [ $# -gt 5 ]; then
  echo "usage: $0 OUTDIR [CANCEL_DELAY] [icarus|verilator] [mash|settling] [DIV_DELAY_PS]" >&2
  exit 2
fi
out=$1
delay=${2:-0}
simulator=${3:-icarus}
image=${4:-mash}
div_delay=${5:-950}
root=$(pwd)

case $delay in
  ''|*[!0-9]*) echo "CANCEL_DELAY must be a whole number, not '$delay'" >&2; exit 2 ;;
esac
case $div_delay in
  ''|*[!0-9]*) echo "DIV_DELAY_PS must be a whole number, not '$div_delay'" >&2; exit 2 ;;
esac
[ -f "$root/rtl/mash.sv" ] || { echo "run from the repository root" >&2; exit 2; }

if [ "$image" = settling ]; then
  [ "$simulator" = icarus ] || { echo "the settling image is built for icarus only" >&2; exit 2; }
  command -v iverilog >/dev/null || { echo "iverilog is not installed" >&2; exit 1; }
  mkdir -p "$out"
  out=$(cd "$out" && pwd)
  iverilog -g2012 -s settling_cosim -P settling_cosim.CANCEL_DELAY="$delay" \
    -P settling_cosim.DIV_DELAY="$div_delay" -o "$out/settling_cosim.vvp" \
    "$root/benches/cosim/settling_cosim.sv" "$root/benches/behavioural/clocking_behavioural.sv" \
    "$root/rtl/mash.sv"
  echo "$out/settling_cosim.vvp"
  exit 0
elif [ "$image" != mash ]; then
  echo "unknown image '$image'" >&2
  exit 2
fi

mkdir -p "$out"
out=$(cd "$out" && pwd)

case $simulator in
  icarus)
    command -v iverilog >/dev/null || { echo "iverilog is not installed" >&2; exit 1; }
    # the wrapper goes first so that its timescale also covers rtl/mash.sv
    iverilog -g2012 -s mash_cosim -P mash_cosim.CANCEL_DELAY="$delay" \
      -o "$out/mash_cosim.vvp" \
      "$root/benches/cosim/mash_cosim.sv" "$root/rtl/mash.sv"
    echo "$out/mash_cosim.vvp"
    ;;
  verilator)
    command -v verilator >/dev/null || { echo "verilator is not installed" >&2; exit 1; }
    command -v ngspice >/dev/null || { echo "ngspice is not installed" >&2; exit 1; }
    # vlnggen names its library after a .v source and finds none here, so it
    # writes a bare ".so" that is renamed afterwards
    work="$out/verilator"
    rm -rf "$work"
    mkdir -p "$work"
    (cd "$work" && ngspice vlnggen -- --top-module mash_cosim -GCANCEL_DELAY="$delay" \
      "$root/benches/cosim/mash_cosim.sv" "$root/rtl/mash.sv") > "$work/build.log" 2>&1
    if [ ! -f "$work/.so" ]; then
      echo "vlnggen failed, see $work/build.log" >&2
      exit 1
    fi
    mv "$work/.so" "$out/mash_cosim.so"
    echo "$out/mash_cosim.so"
    ;;
  *)
    echo "unknown simulator '$simulator'" >&2
    exit 2
    ;;
esac
