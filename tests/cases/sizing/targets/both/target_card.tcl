# Target file in the form that pirefsizer bench rows writes, a case of the sizing tests.
law card
target 1.244962
scale 1.035156
gain 23.9918
tc 2.591
