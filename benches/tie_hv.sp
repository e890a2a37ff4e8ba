tiehi_hv and tielo_hv under inv_hv_1 inputs, from power-up at each corner
* each tie drives the inputs of 33 inv_hv_1, the most whose input capacitance at slow stays within its
* max_capacitance. the loads' outputs are left open.
* vdd rises linearly from 0 in 1 us, with every node at 0 before it. each output is judged from 1.1 us,
* 100 ns after the ramp, to the end of the run at 3 us.

vsupply vdd 0 pwl(0 0 1u {vdd})

xtiehi hi vdd 0 tiehi_hv
xtielo lo vdd 0 tielo_hv

* loads of tiehi_hv
xhi1 hi yhi1 vdd 0 inv_hv_1
xhi2 hi yhi2 vdd 0 inv_hv_1
xhi3 hi yhi3 vdd 0 inv_hv_1
xhi4 hi yhi4 vdd 0 inv_hv_1
xhi5 hi yhi5 vdd 0 inv_hv_1
xhi6 hi yhi6 vdd 0 inv_hv_1
xhi7 hi yhi7 vdd 0 inv_hv_1
xhi8 hi yhi8 vdd 0 inv_hv_1
xhi9 hi yhi9 vdd 0 inv_hv_1
xhi10 hi yhi10 vdd 0 inv_hv_1
xhi11 hi yhi11 vdd 0 inv_hv_1
xhi12 hi yhi12 vdd 0 inv_hv_1
xhi13 hi yhi13 vdd 0 inv_hv_1
xhi14 hi yhi14 vdd 0 inv_hv_1
xhi15 hi yhi15 vdd 0 inv_hv_1
xhi16 hi yhi16 vdd 0 inv_hv_1
xhi17 hi yhi17 vdd 0 inv_hv_1
xhi18 hi yhi18 vdd 0 inv_hv_1
xhi19 hi yhi19 vdd 0 inv_hv_1
xhi20 hi yhi20 vdd 0 inv_hv_1
xhi21 hi yhi21 vdd 0 inv_hv_1
xhi22 hi yhi22 vdd 0 inv_hv_1
xhi23 hi yhi23 vdd 0 inv_hv_1
xhi24 hi yhi24 vdd 0 inv_hv_1
xhi25 hi yhi25 vdd 0 inv_hv_1
xhi26 hi yhi26 vdd 0 inv_hv_1
xhi27 hi yhi27 vdd 0 inv_hv_1
xhi28 hi yhi28 vdd 0 inv_hv_1
xhi29 hi yhi29 vdd 0 inv_hv_1
xhi30 hi yhi30 vdd 0 inv_hv_1
xhi31 hi yhi31 vdd 0 inv_hv_1
xhi32 hi yhi32 vdd 0 inv_hv_1
xhi33 hi yhi33 vdd 0 inv_hv_1

* loads of tielo_hv
xlo1 lo ylo1 vdd 0 inv_hv_1
xlo2 lo ylo2 vdd 0 inv_hv_1
xlo3 lo ylo3 vdd 0 inv_hv_1
xlo4 lo ylo4 vdd 0 inv_hv_1
xlo5 lo ylo5 vdd 0 inv_hv_1
xlo6 lo ylo6 vdd 0 inv_hv_1
xlo7 lo ylo7 vdd 0 inv_hv_1
xlo8 lo ylo8 vdd 0 inv_hv_1
xlo9 lo ylo9 vdd 0 inv_hv_1
xlo10 lo ylo10 vdd 0 inv_hv_1
xlo11 lo ylo11 vdd 0 inv_hv_1
xlo12 lo ylo12 vdd 0 inv_hv_1
xlo13 lo ylo13 vdd 0 inv_hv_1
xlo14 lo ylo14 vdd 0 inv_hv_1
xlo15 lo ylo15 vdd 0 inv_hv_1
xlo16 lo ylo16 vdd 0 inv_hv_1
xlo17 lo ylo17 vdd 0 inv_hv_1
xlo18 lo ylo18 vdd 0 inv_hv_1
xlo19 lo ylo19 vdd 0 inv_hv_1
xlo20 lo ylo20 vdd 0 inv_hv_1
xlo21 lo ylo21 vdd 0 inv_hv_1
xlo22 lo ylo22 vdd 0 inv_hv_1
xlo23 lo ylo23 vdd 0 inv_hv_1
xlo24 lo ylo24 vdd 0 inv_hv_1
xlo25 lo ylo25 vdd 0 inv_hv_1
xlo26 lo ylo26 vdd 0 inv_hv_1
xlo27 lo ylo27 vdd 0 inv_hv_1
xlo28 lo ylo28 vdd 0 inv_hv_1
xlo29 lo ylo29 vdd 0 inv_hv_1
xlo30 lo ylo30 vdd 0 inv_hv_1
xlo31 lo ylo31 vdd 0 inv_hv_1
xlo32 lo ylo32 vdd 0 inv_hv_1
xlo33 lo ylo33 vdd 0 inv_hv_1

.control
tran 1n 3u 0 1n
meas tran supply find v(vdd) at=3u

* distance from each rail, in % of vdd
let hi_gap = 100 * (v(vdd) - v(hi)) / supply
let lo_gap = 100 * v(lo) / supply

* levels at the end
meas tran hi_end_gap find hi_gap at=3u
meas tran lo_level find lo_gap at=3u
let hi_level = 100 - hi_end_gap
print hi_level

* farthest from the rail after settling
let hi_distance = abs(hi_gap)
let lo_distance = abs(lo_gap)
meas tran hi_deviation max hi_distance from=1.1u to=3u
meas tran lo_deviation max lo_distance from=1.1u to=3u
.endc
.end
