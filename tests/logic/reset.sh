#!/bin/sh
# Reset test of the logic
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${WORK:-$root/build/logic}
mkdir -p "$work"

# run with clk_fb running and stopped, the mode pin held high and low
status=0
for running in 1 0; do
    for pin in 1 0; do
        name=reset_${running}_$pin
        iverilog -g2012 -o "$work/$name.vvp" -P reset_tb.FB_RUNNING=$running \
            -P reset_tb.MODE_PIN=$pin "$root"/rtl/*.sv "$root/tests/logic/reset_tb.sv"
        vvp -n "$work/$name.vvp" | tee "$work/$name.log"
        grep -q '^PASS$' "$work/$name.log" || status=1
    done
done

if [ $status -eq 0 ]; then
    echo "reset test: passed"
else
    echo "reset test: failed"
fi
exit $status
