# No known miss
