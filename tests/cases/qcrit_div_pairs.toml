[[node]]
net = "A"
holds_at_clk = 1

[[node]]
net = "B"
holds_at_clk = 1

[[node]]
net = "QB"
holds_at_clk = 0

[[pair]]
nets = ["A", "B"]
joint_fc = 9.1
single_fc = 14.2
polarity = "n"
phase = "div2_c0_clk1"
shape = "short"
