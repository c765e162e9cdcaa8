include = "tests/cases/datasheet_corners.toml"
name = "datasheet_case"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"

[[bench]]
name = "settling"
deck = "benches/settling.sp"
post = "python3 -m mazethresh.settling settle.dat --steps 31:32@20,32:31@40,31:63@50,63:64@70,64:63@90,63:95@100,95:96@120,96:95@140,95:127@160,127:128@180,128:127@200,127:159@220,159:160@240,160:159@260,159:191@280,191:192@300,192:191@320,191:223@340,223:224@360,224:223@380"
