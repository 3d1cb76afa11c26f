[[case]]
name = "no_tolerance"
relation = "tank.resonance_hz"
args = { l_h = 2.9e-9, c_f = 323e-15 }
expect = 5.2e9
