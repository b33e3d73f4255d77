KIND = "fill"
SITES = 1
