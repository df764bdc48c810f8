# configuration excerpt without the model bench
[[bench]]
name = "offset"
deck = "benches/offset.sp"
