# Made-up sizes that match core_48.spice, with a g_neg that no table gives
[vco_core.pair]
w_um = 48.0

[vco_core.coupling]
w_um = 10.0

[vco_core.bias]
vref_v = 0.6

[predicted.tt]
gneg_kick_ms = 1.0

[regulator]
vddt_v = 0.9625
