KIND = "fill"
SITES = 2
