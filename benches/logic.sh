#!/bin/sh
# Icarus reset test of the control, built into the run folder
set -e
iverilog -g2012 -o "$SIGNOFF_DIR/reset_tb.vvp" rtl/khoram_pkg.sv rtl/khoram_ctl.sv tests/reset_tb.sv
vvp -n "$SIGNOFF_DIR/reset_tb.vvp"
