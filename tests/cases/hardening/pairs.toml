[pair_straight_4995]
class = "interleaved"
pairs = [["a", "b"]]

[pair_straight_5005]
class = "interleaved"
pairs = [["a", "b"]]

[pair_diagonal_4995]
class = "interleaved"
pairs = [["a", "b"]]

[pair_diagonal_5005]
class = "interleaved"
pairs = [["a", "b"]]

[pair_diagonal_off_grid]
class = "interleaved"
pairs = [["a", "b"]]

[pair_poly_jumper]
class = "interleaved"
pairs = [["a", "b"]]

[pair_via_join]
class = "interleaved"
pairs = [["a", "b"]]

[pair_both_orders]
class = "interleaved"
pairs = [["a", "b"], ["b", "a"]]

[pair_least_near_first]
class = "interleaved"
pairs = [["a", "b"]]

[pair_least_near_last]
class = "interleaved"
pairs = [["a", "b"]]

[pair_plain]
class = "plain"
pairs = [["a", "b"]]

[ring_closed]
class = "ring"
pairs = [["a", "b"]]

[ring_cut_step]
class = "ring"
pairs = []

[ring_cut_bridged]
class = "ring"
pairs = []

[ring_wrong_type]
class = "ring"
pairs = []

[ring_outside]
class = "ring"
pairs = []

[tap_single_9995]
class = "plain"
pairs = []

[tap_single_10005]
class = "plain"
pairs = []

[tap_strip_9995]
class = "plain"
pairs = []

[tap_strip_10005]
class = "plain"
pairs = []

[tap_pmos_9995]
class = "plain"
pairs = []

[tap_pmos_10005]
class = "plain"
pairs = []

[tap_pmos_ptap_only]
class = "plain"
pairs = []

[tap_pmos_other_well]
class = "plain"
pairs = []

[tap_between_near_first]
class = "plain"
pairs = []

[tap_between_near_last]
class = "plain"
pairs = []

[tap_two_near_first]
class = "plain"
pairs = []

[tap_two_near_last]
class = "plain"
pairs = []

[tap_none]
class = "plain"
pairs = []

[tap_no_transistor]
class = "plain"
pairs = []
