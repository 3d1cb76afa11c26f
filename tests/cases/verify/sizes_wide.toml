# Made-up sizes whose pair is wider than core_48.spice
[vco_core.pair]
w_um = 64.0

[vco_core.coupling]
w_um = 10.0

[vco_core.bias]
vref_v = 0.6
