#!/usr/bin/env bash
# Bench seq_reset: the synthesised sequencer on the kit's cell models in Icarus, from power-up x through reset.
set -euo pipefail

: "${SIGNOFF_DIR:?seq_reset: SIGNOFF_DIR is not set}"
cells="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
for f in build/baum_seq.synth.v rtl/tb_seq_reset.sv "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -f "$f" ] || { echo "seq_reset: missing file $f (run make synth; is PDK_ROOT set?)" >&2; exit 1; }
done
for t in iverilog vvp; do
  command -v "$t" >/dev/null || { echo "seq_reset: missing tool $t" >&2; exit 1; }
done

# Functional cell models with the rtlcheck's unit delay
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -o "$SIGNOFF_DIR/tb_seq_reset" \
  rtl/tb_seq_reset.sv build/baum_seq.synth.v "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$SIGNOFF_DIR/tb_seq_reset" > "$SIGNOFF_DIR/tb_seq_reset.log"
cat "$SIGNOFF_DIR/tb_seq_reset.log"

# vvp exits 0 on most failures, so the figure's line must be there
grep -Eq '^unknown_outputs = [0-9]+$' "$SIGNOFF_DIR/tb_seq_reset.log" \
  || { echo "seq_reset: the testbench printed no unknown_outputs" >&2; exit 1; }
