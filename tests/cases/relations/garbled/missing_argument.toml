[[case]]
name = "missing_argument"
relation = "tank.resonance_hz"
args = { l_h = 2.9e-9 }
expect = 5.2e9
rel = 1e-3
