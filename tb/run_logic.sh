#!/bin/sh
# Update register bench and reset test in Icarus, from the project root into $SIGNOFF_DIR
set -eu

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the output folder}"
mkdir -p "$SIGNOFF_DIR"

# Compile, run and pass on the one figure line; the full log stays in $SIGNOFF_DIR
run() {
    top=$1 figure=$2
    shift 2
    iverilog -g2012 -s "$top" -o "$SIGNOFF_DIR/$top.vvp" "$@" > "$SIGNOFF_DIR/$top.compile.log" 2>&1 || {
        cat "$SIGNOFF_DIR/$top.compile.log" >&2
        echo "$top: compilation failed" >&2
        return 1
    }
    result=0
    vvp -n "$SIGNOFF_DIR/$top.vvp" > "$SIGNOFF_DIR/$top.log" 2>&1 || result=$?
    grep -v "^$figure = " "$SIGNOFF_DIR/$top.log" >&2 || true
    if [ "$result" -ne 0 ]; then
        echo "$top: vvp exited with status $result" >&2
        return 1
    fi
    if [ "$(grep -c "^$figure = " "$SIGNOFF_DIR/$top.log")" -ne 1 ] ||
        ! grep -Eq "^$figure = [0-9]+$" "$SIGNOFF_DIR/$top.log"; then
        echo "$top: no single line '$figure = N' in $SIGNOFF_DIR/$top.log" >&2
        return 1
    fi
    grep "^$figure = " "$SIGNOFF_DIR/$top.log"
}

status=0
run phase_update_tb failures \
    model/phase_rotator_pkg.sv model/channel_model.sv tb/phase_update_tb.sv rtl/phase_update.sv || status=1
run phase_update_reset_tb unknown_outputs \
    tb/phase_update_reset_tb.sv rtl/phase_update.sv || status=1
exit $status
