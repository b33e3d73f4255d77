KIND = "tap"
SITES = 2
