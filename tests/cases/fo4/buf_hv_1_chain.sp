* buf_hv_1 fanout-of-four chain at typ
.lib cornerMOShv.lib mos_tt
.temp 25
.include "{netlist}"
.subckt fo4 in out vdrive vdd vss
x0 in out vdrive vss buf_hv_1
x1 out d1 vdd vss buf_hv_1
x2 out d2 vdd vss buf_hv_1
x3 out d3 vdd vss buf_hv_1
.ends
vdd vdd 0 3.3
vdd3 vdd3 0 3.3
vss vss 0 0
va n0 0 pulse(0 3.3 1n 0.1n 0.1n 4.9n 10n)
xs1 n0 n1 vdd vdd vss fo4
xs2 n1 n2 vdd vdd vss fo4
xs3 n2 n3 vdd3 vdd vss fo4
xs4 n3 n4 vdd vdd vss fo4
xs5 n4 n5 vdd vdd vss fo4
x6 n5 n6 vdd vss buf_hv_1
.control
set num_threads=1
tran 1p 22n 0 5p
meas tran rise trig v(n2) val=1.65 rise=2 targ v(n3) val=1.65 rise=2
meas tran fall trig v(n2) val=1.65 fall=2 targ v(n3) val=1.65 fall=2
meas tran charge integ i(vdd3) from=10n to=20n
echo "fo4 $&rise $&fall $&charge"
.endc
.end
