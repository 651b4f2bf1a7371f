# Run from the repository root with OpenSTA 3.1.0 after a typ build, on the typ library it wrote (recorded on the
# release library of 2026-12-21):
#   sta -no_init -no_splash -exit tests/cases/design_power_report.tcl > tests/cases/design_power_report.txt 2>&1
read_liberty build/lib/typ/sg13g2_seq_typ_1p20V_25C.lib
read_verilog checks/designs/clock_gate.v
link_design clock_gate
create_clock -name clk -period 4 -waveform {0 2} [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_transition 0.05 [get_ports en]
set_load 0.01 [get_ports {gclk}]
set_power_activity -input_ports en -activity 0.25 -duty 0.5
report_power -digits 6
