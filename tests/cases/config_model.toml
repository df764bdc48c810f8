# configuration excerpt with the model bench
[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name    = "model"
command = "make -s model-run"
