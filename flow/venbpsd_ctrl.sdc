# ===========================================================================
# venbpsd_ctrl.sdc: timing constraints of the control logic
# ===========================================================================

current_design venbpsd_ctrl

# ---------------------------------------------------------------- clock
set period 33.33

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]
set_input_transition 0.3 [get_ports CLK]

# Cells and wires are derated by 5 % both ways so that the repair steps
# work against the same margins as the final timing.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports Y]
set_input_transition 0.3 [get_ports {RANGE_IN RST_N}]

# DOUT drives the pin load of the modulator testbench. RANGE drives one
# inverter and two NAND2 gates in the resonator, RES_RST_N one inverter.
set_load 0.100 [get_ports DOUT]
set_load 0.060 [get_ports RANGE]
set_load 0.030 [get_ports RES_RST_N]

# ---------------------------------------------------------------- quantizer decision
# Y settles up to 4 ns after the rising edge and is held through PH1, so the
# DOUT register takes it on the falling edge.
set_input_delay -clock CLK -max 4.0 [get_ports Y]
set_input_delay -clock CLK -min 0.5 [get_ports Y]

# ---------------------------------------------------------------- asynchronous pins
# RANGE_IN and RST_N switch at any time and enter two-stage synchronisers,
# so they keep only a bound on the wire to the first stage and no hold check.
set_input_delay -clock CLK 0 [get_ports {RANGE_IN RST_N}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {RANGE_IN RST_N}]
set_false_path -hold -from [get_ports {RANGE_IN RST_N}]

# ---------------------------------------------------------------- outputs
# RANGE and RES_RST_N must settle within PH1, DOUT within a quarter period
# after the falling edge that launches it.
set_output_delay -clock CLK -max [expr {$period / 2.0}] [get_ports {RANGE RES_RST_N}]
set_output_delay -clock CLK -min 0 [get_ports {RANGE RES_RST_N}]
set_output_delay -clock CLK -max [expr {$period / 4.0}] [get_ports DOUT]
set_output_delay -clock CLK -min 0 [get_ports DOUT]
