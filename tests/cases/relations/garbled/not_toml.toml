[[case]]
name = "broken"
relation = "tank.resonance_hz
args = { l_h = 2.9e-9 }
