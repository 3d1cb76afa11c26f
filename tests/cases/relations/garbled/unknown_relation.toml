[[case]]
name = "unknown"
relation = "tank.resonance_ghz"
args = { l_h = 2.9e-9, c_f = 323e-15 }
expect = 5.2
rel = 1e-3
