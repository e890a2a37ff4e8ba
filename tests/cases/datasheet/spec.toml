# the spec rows and bench of the run in tests/fixtures/signoff_spec_run, plus one row that it did not measure
[[bench]]
name = "probe"
command = "sh -c 'head -c 10 $SIGNOFF_NETLIST >/dev/null; echo vdd_seen = $SIGNOFF_VDD'"
cell = "inv_hv_1"

[[spec]]
name = "inv_area"
figure = "inv_hv_1.area_um2"
max = 10
unit = "um2"
about = "area of inv_hv_1"

[[spec]]
name = "vdd_seen"
figure = "probe.vdd_seen"
min = 2
unit = "V"

[[spec]]
name = "vdd_at"
figure = "probe.vdd_seen"
max = 5
unit = "V"
at = {cload = ["1p", "4p"]}

[[spec]]
name = "flop_area"
figure = "dfrbp_hv_1.area_um2"
min = 90
max = 100
unit = "um2"
