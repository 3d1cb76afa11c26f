# Made-up known misses for tests/test_verify.py

[[miss]]
key = "capacitor_array/q_paper/tt"
reason = "Eq. 1 adds the losses of parallel branches as if they were in series."

[[miss]]
key = "amplitude_bound/amplitude/vb_0.90"
reason = "The tables stop at V_DS = 0, so reverse conduction is missing."
