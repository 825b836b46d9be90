[[bench]]
name = "paper_one"
deck = "benches/paper_one.sp"

[[bench]]
name = "paper_two"
deck = "benches/paper_two.sp"
