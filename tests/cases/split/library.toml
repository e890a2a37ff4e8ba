[[cell]]
name = "tap_hv"
kind = "tap"

[[cell]]
name = "buf_split_hv"
kind = "logic"
function = { Y = "A" }
