# Configuration of the datasheet reader tests
include = "limits.toml"

[[bench]]
name = "sparams"
deck = "benches/sparams.sp"
