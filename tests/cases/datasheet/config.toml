include = "limits.toml"
name = "test"

[[bench]]
name = "loop"
deck = "loop.sp"
