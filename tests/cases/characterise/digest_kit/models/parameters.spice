* Parameters of the digest cases
.param sheet = {2000.0 + corner_factor * 0.0}
