# Bench clock 10 MHz; oscillator at most 1 MHz (1.2 us at 2 pF, with margin)
create_clock -name clk -period 100 [get_ports clk]
create_clock -name osc -period 1000 [get_ports osc]

# The gate and the start level cross between the two clocks through two-flop synchronisers. The
# length crosses as well, but it is loaded as the oscillator side leaves its clear and read there only
# from that side's third edge, so it needs no timed path.
set_clock_groups -asynchronous -group clk -group osc

set_input_delay 20 -clock clk [get_ports {rst_n start periods_log2[*] window_low[*] window_high[*]}]
set_output_delay 20 -clock clk [get_ports {count[*] done pass}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
