* inv_hv_1 pmos width: fanout-of-4 rise and fall at tt, 3.3 V, 25 C
.lib cornerMOShv.lib mos_tt
.param wp=2.5u
.temp 25

.subckt inverter A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u
XP Y A VDD VDD sg13_hv_pmos w={wp} l=0.40u
.ends

vdd vdd 0 3.3
vin a 0 pulse(0 3.3 1n 100p 100p 2n 4n)
xdrive a y vdd 0 inverter
xload1 y z1 vdd 0 inverter
xload2 y z2 vdd 0 inverter
xload3 y z3 vdd 0 inverter
xload4 y z4 vdd 0 inverter

.control
set num_threads=1
foreach width 2.0u 2.5u 3.0u
  alterparam wp=$width
  reset
  tran 1p 5n
  meas tran fall trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
  meas tran rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
  echo "wp = $width"
  print fall rise
end
.endc
.end
