[[miss]]
key = "capacitor_array q_paper tt"
reason = "Eq. 1 adds the losses of parallel branches as if they were in series."
