# Target file in the form that pirefsizer bench rows writes, a case of the calibration tests.
law sim
target 1.26103
scale 1.06156
gain 24.6040
tc 8.64
