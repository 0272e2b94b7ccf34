ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA1 = (19, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

NAMES = {
    "Activ": ACTIV,
    "GatPoly": GATPOLY,
    "Cont": CONT,
    "Metal1": METAL1,
    "Metal1.pin": METAL1_PIN,
    "Metal1.text": METAL1_LABEL,
    "pSD": PSD,
    "Metal2": METAL2,
    "Metal2.pin": METAL2_PIN,
    "Via1": VIA1,
    "NWell": NWELL,
    "prBoundary": PR_BOUNDARY,
}
