[[state]]
name = "155"
code = "00"
target_ghz = 155.0
groups = ["c"]

[[state]]
name = "145"
code = "01"
target_ghz = 145.0
groups = ["a"]

[[state]]
name = "135"
code = "10"
target_ghz = 135.0
groups = ["a", "b"]

# no notch: the off group loads each hybrid port, so both resonators reflect across the band
[[state]]
name = "off"
code = "11"
groups = ["a", "b", "off"]
