# a clock node struck at a CLK level that does not exist

[[clock_node]]
net = "CLKB"
at_clk = [1, 2]
