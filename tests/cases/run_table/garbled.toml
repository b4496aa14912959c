[[bench]]
name = "conv"
minutes = 
