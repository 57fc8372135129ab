# GDS layer and datatype of each kit layer that we draw
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "RES": (24, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "PolyRes": (128, 0),
}

# SG13G2 layout rules, in um (um2 for areas), named as in the kit's layout rule manual
RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Gat.b": 0.18,   # GatPoly space
    "Gat.b1": 0.25,  # space between unrelated 3.3 V GatPoly over Activ regions
    "Gat.c": 0.18,   # GatPoly extension over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Cnt.a": 0.16,   # Cont width, fixed
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,    # Metal1 area
    "M1.j": 0.35,    # Metal1 space beside a wide line
    "V1.a": 0.19,    # Via1 width, fixed
    "V1.b": 0.22,    # Via1 space
    "V1.c1": 0.05,   # Metal1 endcap enclosure of Via1
    "M2.a": 0.20,    # Metal2 width
    "M2.b": 0.21,    # Metal2 space
    "M2.c1": 0.05,   # Metal2 endcap enclosure of Via1
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.i1": 0.40,  # pSD enclosure of PFET gate inside ThickGateOx
    "NW.e1": 0.62,   # NWell enclosure of N+Activ for thick-oxide devices
    "TGO.a": 0.27,   # ThickGateOx enclosure of Activ
    "TGO.c": 0.34,   # ThickGateOx extension over GatPoly over Activ
    "LU.b": 20.0,    # largest distance from N+Activ in PWell to a substrate tie
}

GRID = 0.005
