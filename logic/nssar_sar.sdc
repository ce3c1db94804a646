# nssar_sar timing constraints

set period 3.125

# Clocks
create_clock -name clk -period $period [get_ports clk]

# The phase flop divides clk by two. phase is high in the odd periods, so phase_n rises at the even edges.
create_generated_clock -name phase -source [get_ports clk] -divide_by 2 [get_pins phase_flop/Q]
create_generated_clock -name phase_n -source [get_ports clk] -divide_by 2 -invert [get_pins phase_flop/Q_N]

# Clock gates
# Each gate output gets a combinational generated clock. Without one, OpenSTA traces the late latency of the
# divided clock through the register that drives the gate's enable.
foreach gate {output_gate compare_gate} {
    create_generated_clock -name $gate -combinational -master_clock phase \
        -source [get_pins $gate/CLK] [get_pins $gate/GCLK]
}
set and_gates {head_gate share_gate reset_gate}
for {set k 1} {$k <= 8} {incr k} {
    lappend and_gates "bits\\\[$k\\\].gate"
}
foreach gate $and_gates {
    create_generated_clock -name [string map {\\ {} [ _ ] {} . _} $gate] -combinational -master_clock phase_n \
        -source [get_pins $gate/A] [get_pins $gate/X]
}

# The NOR gate passes the falling edges of clk in P1 to P4.
create_generated_clock -name fall_clock -combinational -invert -master_clock clk \
    -source [get_pins fall_gate/A] [get_pins fall_gate/Y]

set_propagated_clock [all_clocks]

# Derates for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
# clk comes from the macro's clock input buffer, rst_n from outside the macro.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]

# Comparator decision
# The comparator launches on the compare edges, which are the rising edges of phase. 2.41 ns is the time from the
# CLK pin to OUT of the loaded comparator bench on the extracted core at ss_cold, the larger of the two slow corners
# (comparator_speed.clk_to_out_ns, 2.404 ns with the routed CMP wire). That time already holds the path through the phase
# flop, so the delay includes the clock's latency. The bench loads OUT with the inputs that read CMP, so only a slope
# is set here.
set_input_delay -clock phase -network_latency_included -source_latency_included -max 2.41 [get_ports cmp]
set_input_delay -clock phase -network_latency_included -source_latency_included -min 0 [get_ports cmp]
set_input_transition 0.2 [get_ports cmp]

# Reset
# rst_n is asynchronous. Its release is retimed through reset_sync, so only recovery is timed from the pin.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Release of the falling-edge registers
# run_n rises at a rising edge of phase while the sequencer holds slot 9, and fall_gate passes no edge until P1
# falls, two clk periods after the edge that the timer picks. The only paths between the two clocks are that release.
set_multicycle_path -setup 3 -from [get_clocks output_gate] -to [get_clocks fall_clock]
set_multicycle_path -hold 2 -from [get_clocks output_gate] -to [get_clocks fall_clock]

# Outputs
# Every output settles within the CLK period that moves it. The controls that move on a falling edge of clk get
# the half period up to the next rising edge. The comparator clock is held to its period as well, and its path on
# to OUT is part of the input delay of cmp.
set control_outputs [get_ports {clkc track preset share intrst upp[*] dnp[*] upn[*] dnn[*] dout[*] dvalid}]
set_output_delay -clock clk -max 0 $control_outputs
set_output_delay -clock clk -min 0 $control_outputs

# Loads of the analog half
# Gate width at 1.5 fF/um (sg13g2_inv_1 reads 2.9 fF for 1.86 um) plus the wire estimates of the converter netlist
set_load 0.038 [get_ports clkc]
set_load 0.039 [get_ports track]
set_load 0.062 [get_ports preset]
set_load 0.015 [get_ports share]
set_load 0.019 [get_ports intrst]
set_load 0.020 [get_ports {upp[8] upn[8]}]
set_load 0.017 [get_ports {upp[7] upn[7]}]
set_load 0.015 [get_ports {upp[6] upn[6]}]
set_load 0.014 [get_ports {upp[5] upn[5] upp[4] upn[4] upp[3] upn[3] upp[2] upn[2] upp[1] upn[1] upp[0] upn[0]}]
set_load 0.013 [get_ports {dnp[*] dnn[*]}]
set_load 0.023 [get_ports {dout[*] dvalid}]
