#!/bin/sh
# Build the logic for d_cosim
set -eu

root=${ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}
pulse=""
if [ "${1:-}" = "--pulse" ]; then
    pulse=$2
    shift 2
fi
image=${1:-$root/build/rtl/achene_logic.vvp}
case "$image" in
    /*) ;;
    *) image="$PWD/$image" ;;
esac
model="${image%.vvp}.inc"
mkdir -p "$(dirname "$image")"

# Compile the wrapper and the sequencer
echo "compiling $image${pulse:+ with PULSE_CYCLES=$pulse}"
iverilog -g2012 -Wall -s achene_cosim ${pulse:+-Pachene_cosim.PULSE_CYCLES=$pulse} \
    -o "$image" "$root/rtl/achene_logic.sv" "$root/tests/logic/achene_cosim.sv"

# Write the model line
# d_cosim takes the image path as a literal string, so the absolute path is written here and a
# deck reaches this file through an .include of $ROOT/build/rtl/NAME.inc. The outputs answer
# 3 ns after an input: with 1 ns the step control at xtrtol=7 backed up past times that the
# sequencer had already run to (design notes).
echo "writing $model"
cat > "$model" <<MODEL
* d_cosim model of the logic
.model achene_cosim d_cosim simulation="ivlng" delay=3n irreversible=1
+ sim_args=["$image"]
MODEL
