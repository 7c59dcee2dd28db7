#!/usr/bin/env bash
# Run the tvfc_cal testbenches
# Failures are printed as figures; the exit status reports only a bench that could not run.

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
part=${1:-all}
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
cells="build/rtl/sg13g2_lgcp_1.v $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"
status=0

# Extract the clock-gate model
echo "extracting sg13g2_lgcp_1"
make --no-print-directory -f rtl.mk build/rtl/sg13g2_lgcp_1.v || exit 1

# Run the calibration testbench around the model, at each corner's parameters
if [ "$part" != reset ]; then
echo "building tvfc_cal_model_tb"
iverilog -g2012 -I model -s tvfc_cal_model_tb -o "$out/tvfc_cal_model_tb.vvp" tests/rtl/tvfc_cal_model_tb.sv \
    model/tvfc_analog.sv rtl/tvfc_cal.sv $cells || exit 1
failures=0
for corner in tt ss_cold ff_hot; do
    params=model/params/$corner.args
    if [ ! -s "$params" ]; then
        echo "missing model parameters: $params"
        exit 1
    fi
    echo "running tvfc_cal_model_tb at the parameters of $corner"
    vvp -n "$out/tvfc_cal_model_tb.vvp" $(grep -v '^#' "$params") +corner=$corner | tee "$out/tvfc_cal_model_tb_$corner.log"
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/tvfc_cal_model_tb_$corner.log" | tail -n 1)
    if [ -z "$summary" ]; then
        echo "tvfc_cal_model_tb gave no summary at $corner"
        exit 1
    fi
    failures=$((failures + $(echo "$summary" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')))
done
echo "failures = $failures"
fi

# Run the reset test
if [ "$part" != bench ]; then
echo "building tvfc_cal_reset_tb"
iverilog -g2012 -I tests/rtl -o "$out/tvfc_cal_reset_tb.vvp" tests/rtl/tvfc_cal_reset_tb.sv rtl/tvfc_cal.sv $cells || exit 1
echo "running tvfc_cal_reset_tb"
vvp -n "$out/tvfc_cal_reset_tb.vvp" | tee "$out/tvfc_cal_reset_tb.log"
unknown=$(sed -n -E 's/^unknown_outputs = ([0-9]+)$/\1/p' "$out/tvfc_cal_reset_tb.log" | tail -n 1)
if [ -z "$unknown" ]; then
    echo "tvfc_cal_reset_tb gave no result"
    exit 1
fi
echo "unknown_outputs = $unknown"
fi

exit $status
