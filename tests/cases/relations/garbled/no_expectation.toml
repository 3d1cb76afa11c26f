[[case]]
name = "no_expectation"
relation = "tank.resonance_hz"
args = { l_h = 2.9e-9, c_f = 323e-15 }
rel = 1e-3
