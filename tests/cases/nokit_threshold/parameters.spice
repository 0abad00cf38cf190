* made-up slopes for the threshold reader tests
.param nokit_slope=5e-3
