[[case]]
name = "string_argument"
relation = "tank.resonance_hz"
args = { l_h = "2.9n", c_f = 323e-15 }
expect = 5.2e9
rel = 1e-3
