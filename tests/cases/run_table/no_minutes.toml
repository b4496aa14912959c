[[bench]]
name = "conv"
deck = "benches/conv.sp"
cell = "rxfe"
