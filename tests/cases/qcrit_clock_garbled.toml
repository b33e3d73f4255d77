# a clock node table cut off inside a string

[[clock_node]]
net = "CLKB
at_clk = [0, 1]
