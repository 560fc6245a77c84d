set clock_period 2.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]

set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk [get_ports {a[*] b[*] cin}]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [get_ports {sum[*] cout}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {a[*] b[*] cin}]
set_load 0.02 [get_ports {sum[*] cout}]
