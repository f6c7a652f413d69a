#!/usr/bin/env bash
# Sequencer bench and reset test
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
models=("$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v")
for file in "$liberty" "${models[@]}"; do
  [ -f "$file" ] || { echo "logic: $file is missing"; exit 1; }
done

# map the RTL onto the cells, under its own module name
echo "logic: yosys, gate-level netlist in $work/scpa_ctrl_gates.v"
yosys -q -l "$work/yosys.log" -p "
  read_slang rtl/scpa_ctrl.sv
  synth -top scpa_ctrl -flatten
  dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
  abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  opt_clean
  rename scpa_ctrl scpa_ctrl_gates
  write_verilog -noattr -noexpr $work/scpa_ctrl_gates.v"

# compile with the functional cell models, one unit of delay on each flop
compile() {
  local output=$1
  shift
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I benches/logic -o "$output" \
    "${models[@]}" "$work/scpa_ctrl_gates.v" rtl/scpa_ctrl.sv "$@"
}

# run one testbench and keep its figure
simulate() {
  local name=$1 figure=$2
  echo "logic: vvp $name, log in $work/$name.log"
  vvp -n "$work/$name.vvp" > "$work/$name.log"
  grep -v 'finish called' "$work/$name.log" || true
  grep -Eq "^$figure = [0-9]+$" "$work/$name.log" || { echo "logic: $name printed no $figure"; exit 1; }
}

echo "logic: iverilog"
compile "$work/sequence.vvp" model/scpa_testpin.sv benches/logic/tb_scpa_ctrl.sv
compile "$work/reset.vvp" benches/logic/tb_reset.sv

simulate sequence bench_failures
simulate reset reset_unknowns
