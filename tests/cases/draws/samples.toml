# vos_pt_mv of each mismatch sample, which the tests write out as the samples' logs
tt = [-1.0, -0.5, 0.0]
ss_rbcs = [-2.0, -1.0, 0.0]
