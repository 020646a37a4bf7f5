#!/bin/sh
# Build the logic for d_cosim
set -eu

root=${ROOT:-$(cd "$(dirname "$0")/../.." && pwd)}
pulse=""
max_pulses=""
while [ $# -gt 1 ]; do
    case "$1" in
        --pulse) pulse=$2 ;;
        --max-pulses) max_pulses=$2 ;;
        *) break ;;
    esac
    shift 2
done
image=${1:-$root/build/rtl/achene_logic.vvp}
case "$image" in
    /*) ;;
    *) image="$PWD/$image" ;;
esac
model="${image%.vvp}.inc"
mkdir -p "$(dirname "$image")"

# Compile the wrapper and the sequencer
echo "compiling $image${pulse:+ with PULSE_CYCLES=$pulse}${max_pulses:+ with MAX_PULSES=$max_pulses}"
iverilog -g2012 -Wall -s achene_cosim ${pulse:+-Pachene_cosim.PULSE_CYCLES=$pulse} \
    ${max_pulses:+-Pachene_cosim.MAX_PULSES=$max_pulses} \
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
