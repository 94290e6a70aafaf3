[[state]]
name = "155"
code = "00"
target_ghz = 155
groups = ["c"]

[[state]]
name = "145"
code = "01"
target_ghz = 145
groups = ["a"]

[[state]]
name = "135"
code = "10"
target_ghz = 135
groups = ["a", "b"]

[[state]]
name = "off"
code = "11"
groups = ["a", "b", "off"]
