LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN_DATATYPE = 2
SLIT_DATATYPE = 24
TEXT_DATATYPE = 25


def gds_layer(name):
    """(layer, datatype) of 'Metal1', 'Metal1.pin', 'Metal1.slit' or 'Metal1.text'."""
    base, _, purpose = name.partition(".")
    layer, datatype = LAYERS[base]
    if purpose == "pin":
        return layer, PIN_DATATYPE
    if purpose == "slit" and base in METALS:
        return layer, SLIT_DATATYPE
    if purpose == "text":
        return layer, TEXT_DATATYPE
    if purpose:
        raise KeyError(name)
    return layer, datatype
