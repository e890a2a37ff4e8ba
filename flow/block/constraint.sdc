create_clock -name clk -period 20 [get_ports CLK]
set_output_delay 2 -clock clk [get_ports {Q0 Q1 Q2 Q3 QS QP}]
set_input_delay 2 -clock clk [get_ports S]

# RESET_B comes from off the block with no relation to CLK and only reaches rstsync_hv, whose
# release into the counter is timed from CLK as recovery and removal
set_false_path -from [get_ports RESET_B]

# the inverter chain holds no register and is timed against a virtual clock
create_clock -name vclk -period 20
set_input_delay 2 -clock vclk [get_ports A]
set_output_delay 2 -clock vclk [get_ports Y]

set_input_transition 0.2 [get_ports {A CLK RESET_B S}]
set_load 0.01 [get_ports {Y Q0 Q1 Q2 Q3 QS QP}]
