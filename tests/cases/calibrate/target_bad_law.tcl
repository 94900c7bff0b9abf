# Target file in the form that pirefsizer bench rows writes, a case of the calibration tests.
law silicon
target 1.24210
scale 1.04380
gain 24.1920
tc 9.12
