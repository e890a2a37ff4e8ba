* rstsync_hv at typ: rising CLK edges of a free-running clock from the release of RESET_B to RST_B
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include "{netlist}"
.include "{load}"
xdut clk rb rst vdd vss rstsync_hv
xload1 rst n1 vdd vss inv_hv_1
xload2 rst n2 vdd vss inv_hv_1
xload3 rst n3 vdd vss inv_hv_1
xload4 rst n4 vdd vss inv_hv_1
vdd vdd 0 3.3
vss vss 0 0
vrb rb 0 pwl(0 0 1.4n 0 1.6n 3.3)
vclk clk 0 pulse(0 3.3 8.5n 0.2n 0.2n 3.8n 8n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 30n 0 20p
wrdata waves.txt v(clk) v(rb) v(rst)
.endc
.end
