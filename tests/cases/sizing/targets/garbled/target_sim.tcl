# Target file in the form that pirefsizer bench rows writes, a case of the sizing tests.
law sim
target 1.261029
scale 1.061560
gain 24.6031
tc 8.639
