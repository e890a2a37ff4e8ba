# figures in um. farthest_tap_um has one entry per transistor Activ, ordered by lower-left corner (x, then y),
# with "none" where the Activ's well holds no tap of its kind

[[case]]
cell = "pair_straight_4995"
about = "interleaved pair 4.995 um apart, edge to edge along x"
pairs = "fail"
pair_distance_um = [4.995]
taps = "pass"
farthest_tap_um = [1.600, 1.600]
rings = "pass"

[[case]]
cell = "pair_straight_5005"
about = "interleaved pair 5.005 um apart, edge to edge along x"
pairs = "pass"
pair_distance_um = [5.005]
taps = "pass"
farthest_tap_um = [1.600, 1.600]
rings = "pass"

[[case]]
cell = "pair_diagonal_4995"
about = "drains corner to corner, 2.997 um along x and 3.996 um along y"
pairs = "fail"
pair_distance_um = [4.995]
taps = "pass"
farthest_tap_um = [2.000, 2.000]
rings = "pass"

[[case]]
cell = "pair_diagonal_5005"
about = "drains corner to corner, 3.003 um along x and 4.004 um along y"
pairs = "pass"
pair_distance_um = [5.005]
taps = "pass"
farthest_tap_um = [2.000, 2.000]
rings = "pass"

[[case]]
cell = "pair_diagonal_off_grid"
about = "drains corner to corner, 3.103 um along x and 3.920 um along y, 4.9995009 um apart, which rounds to 5.000 in whole nm"
pairs = "fail"
pair_distance_um = [4.9995009]
taps = "pass"
farthest_tap_um = [2.000, 2.000]
rings = "pass"

[[case]]
cell = "pair_poly_jumper"
about = "a's drain 1.0 um from b reaches a's label only through a GatPoly jumper, the labelled drain lies 6.35 um from b"
pairs = "fail"
pair_distance_um = [1.000]
taps = "pass"
farthest_tap_um = [2.000, 2.000, 2.000]
rings = "pass"

[[case]]
cell = "pair_via_join"
about = "a's drain 1.5 um from b reaches a's label only through Via1 and Metal2, the labelled drain lies 6.85 um from b"
pairs = "fail"
pair_distance_um = [1.500]
taps = "pass"
farthest_tap_um = [1.600, 1.600, 1.600]
rings = "pass"

[[case]]
cell = "pair_both_orders"
about = "pair listed as a, b and as b, a, with b's drains 4.0 and 7.0 um from a and the far one drawn first"
pairs = "fail"
pair_distance_um = [4.000, 4.000]
taps = "pass"
farthest_tap_um = [1.600, 1.600, 1.600]
rings = "pass"

[[case]]
cell = "pair_least_near_first"
about = "a's drains lie 4.9 um (drawn first) and 6.0 um from b"
pairs = "fail"
pair_distance_um = [4.900]
taps = "pass"
farthest_tap_um = [2.000, 2.000, 2.000]
rings = "pass"

[[case]]
cell = "pair_least_near_last"
about = "pair_least_near_first mirrored in x and drawn in reverse order, the 4.9 um drain last"
pairs = "fail"
pair_distance_um = [4.900]
taps = "pass"
farthest_tap_um = [2.000, 2.000, 2.000]
rings = "pass"

[[case]]
cell = "pair_plain"
about = "pair 1.0 um apart in a plain cell, reported and not judged"
pairs = "not judged"
pair_distance_um = [1.000]
taps = "pass"
farthest_tap_um = [2.200, 2.200]
rings = "not judged"

[[case]]
cell = "ring_closed"
about = "nmos in a closed ptap ring and pmos in a closed ntap ring in NWell, pair 3.85 um apart reported and not judged"
pairs = "not judged"
pair_distance_um = [3.850]
taps = "pass"
farthest_tap_um = [1.525, 1.500]
rings = "pass"

[[case]]
cell = "ring_cut_step"
about = "ptap ring around an nmos, cut by one 5 nm grid step"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [1.525]
rings = "fail"

[[case]]
cell = "ring_cut_bridged"
about = "ptap ring around an nmos, cut by 0.5 um and bridged only by Metal1 on two contacts"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [1.525]
rings = "fail"

[[case]]
cell = "ring_wrong_type"
about = "nmos inside a closed ntap ring on an NWell frame, its ptap outside the frame"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [4.650]
rings = "fail"

[[case]]
cell = "ring_outside"
about = "one nmos inside a closed ptap ring and one 1.5 um outside it"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [1.525, 3.150]
rings = "fail"

[[case]]
cell = "tap_single_9995"
about = "single nmos whose far end lies 9.995 um from its ptap along x"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [9.995]
rings = "not judged"

[[case]]
cell = "tap_single_10005"
about = "single nmos whose far end lies 10.005 um from its ptap along x"
pairs = "not judged"
pair_distance_um = []
taps = "fail"
farthest_tap_um = [10.005]
rings = "not judged"

[[case]]
cell = "tap_strip_9995"
about = "nmos strip of four gates from 5.0 to 9.995 um from its ptap"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [9.995]
rings = "not judged"

[[case]]
cell = "tap_strip_10005"
about = "nmos strip of four gates from 5.0 to 10.005 um from its ptap"
pairs = "not judged"
pair_distance_um = []
taps = "fail"
farthest_tap_um = [10.005]
rings = "not judged"

[[case]]
cell = "tap_pmos_9995"
about = "pmos strip of four gates from 5.0 to 9.995 um from its ntap in the same NWell"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [9.995]
rings = "not judged"

[[case]]
cell = "tap_pmos_10005"
about = "pmos strip of four gates from 5.0 to 10.005 um from its ntap in the same NWell"
pairs = "not judged"
pair_distance_um = []
taps = "fail"
farthest_tap_um = [10.005]
rings = "not judged"

[[case]]
cell = "tap_pmos_ptap_only"
about = "pmos whose only tap is a ptap outside its NWell"
pairs = "not judged"
pair_distance_um = []
taps = "fail"
farthest_tap_um = ["none"]
rings = "not judged"

[[case]]
cell = "tap_pmos_other_well"
about = "pmos whose ntap lies 2.0 um away in another NWell"
pairs = "not judged"
pair_distance_um = []
taps = "fail"
farthest_tap_um = ["none"]
rings = "not judged"

[[case]]
cell = "tap_between_near_first"
about = "nmos strip between ptaps 3.0 and 6.005 um from its ends, near tap drawn first, farthest point 4.0 um along the strip and 7.0 um from both"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [7.000]
rings = "not judged"

[[case]]
cell = "tap_between_near_last"
about = "tap_between_near_first mirrored in x and drawn in reverse order, the near tap last"
pairs = "not judged"
pair_distance_um = []
taps = "pass"
farthest_tap_um = [7.000]
rings = "not judged"

[[case]]
cell = "tap_two_near_first"
about = "two nmos on either side of one ptap, far ends 6.0 and 10.005 um from it, the nearer drawn first"
pairs = "not judged"
pair_distance_um = []
taps = "fail"
farthest_tap_um = [6.000, 10.005]
rings = "not judged"

[[case]]
cell = "tap_two_near_last"
about = "tap_two_near_first mirrored in x and drawn in reverse order, the nearer last"
pairs = "not judged"
pair_distance_um = []
taps = "fail"
farthest_tap_um = [10.005, 6.000]
rings = "not judged"

[[case]]
cell = "tap_none"
about = "nmos and pmos in NWell, no tap"
pairs = "not judged"
pair_distance_um = []
taps = "not judged"
taps_note = "holds no tap"
farthest_tap_um = []
rings = "not judged"

[[case]]
cell = "tap_no_transistor"
about = "ptap and ntap in NWell, no transistor"
pairs = "not judged"
pair_distance_um = []
taps = "not judged"
taps_note = "holds no transistor"
farthest_tap_um = []
rings = "not judged"
