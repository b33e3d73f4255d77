[[node]]
net = "S"
holds_at_clk = 2
