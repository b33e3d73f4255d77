# M is a net of rhd_dfftg_1; MX is not
[[node]]
net = "M"
holds_at_clk = 1

[[node]]
net = "MX"
holds_at_clk = 1
