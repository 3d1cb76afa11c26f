[[miss]]
key = "capacitor_array/q_paper/tt"
reason = "known miss"
