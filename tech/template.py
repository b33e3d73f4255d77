"""Template of the rhd row cells, in um, y from the centre of the VSS rail."""

# SITE
SITE_NAME = "rhdSite"
SITE_WIDTH = 0.48
CELL_HEIGHT = 5.04                # 12 Metal1 pitches of 0.42
PADDING = SITE_WIDTH / 2          # offset of a core from the side edge

# RAILS
RAIL_WIDTH = 0.44
VSS_Y = 0.0
VDD_Y = CELL_HEIGHT

# RAIL TIES
TIE_HEIGHT = 0.30                 # Activ, centred on the rail
TIE_CONT_PITCH = 0.48

# GUARD BAND
PSTRIPE = (1.80, 2.10)            # P+ Activ with pSD
NSTRIPE = (2.58, 2.88)            # N+ Activ in NWell
NWELL = (2.34, 5.43)

# DEVICE ZONES
NMOS_ZONE = (0.48, 1.36)
NMOS_PAD = (1.43, 1.73)           # GatPoly contact pads of NMOS gates
PMOS_PAD = (2.95, 3.25)
PMOS_ZONE = (3.32, 4.56)

# STRAPS
MAX_CONTACT_GAP = 11.04           # RH.GR.d

# EDGE KEEP-OUT, half the kit spacing
EDGE_KEEP = {"Activ": 0.105, "GatPoly": 0.09, "Metal1": 0.09, "Metal2": 0.105}

# PINS AND BOUNDARY
PIN_LAYER = "Metal1"
ROUTING_PITCH = 0.48              # Metal2 tracks that reach the pins
BOUNDARY_LAYER = "prBoundary"

# EDGE STRAPS
STRAP_EDGE = 0.09                 # Cnt.b/2, so the stripe contacts of abutted cells keep Cnt.b
STRAP_REACH = 0.25                # inner edge of the strap and its contact, Cnt.b/2 + Cnt.a
STRAP_CLEARANCE = 0.18            # M1.b, since abutted straps stand apart and are no wide metal
