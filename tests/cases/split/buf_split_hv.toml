labels = ["x"]

[[part]]
name = "first"
sites = 5
edges = ["x right 5"]
columns = ["N1:X P1:X"]

[[part]]
name = "second"
sites = 5
edges = ["x left 5"]
columns = ["N2:Y P2:Y"]
