[[state]]
name = "155"
code = "00"
target_ghz = 155

[[state]]
name = "145"
code = "01"
target_ghz = 145

[[state]]
name = "135narrow"
code = "10"
target_ghz = 135

[[state]]
name = "135wide"
code = "11"
target_ghz = 135
