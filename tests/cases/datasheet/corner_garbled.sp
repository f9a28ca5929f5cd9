* run at ss, 1.62V, -40 C, res high, cap high
