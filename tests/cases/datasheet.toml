include = "tests/cases/datasheet_corners.toml"
name = "datasheet_case"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"

[[bench]]
name = "settling"
deck = "benches/settling.sp"
post = "python3 -m mazethresh.settling settle.dat --steps 127:128@20,128:127@30,31:32@40,32:31@50,127:128@60,128:127@70,31:32@80,32:31@90"
