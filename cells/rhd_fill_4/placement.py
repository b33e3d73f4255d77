KIND = "fill"
SITES = 4
