"""SKY130 rule values used by the generator, in nm, under the names that the kit's decks report.

Values are read from libs.tech/klayout/drc/sky130A_mr.drc and Magic's sky130A.tech.
"""

RULES = {
    # diffusion and wells
    "difftap.1": 150,    # diff width
    "difftap.3": 270,    # diff spacing
    "difftap.8": 180,    # nwell enclosure of p+ diff
    "difftap.9": 340,    # n+ diff spacing to nwell
    "nwell.1": 840,
    # poly
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,        # poly spacing to diff
    "poly.7": 250,       # diff extension past gate
    "poly.8": 130,       # poly endcap past diff
    # licon
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,      # diff enclosure of licon
    "licon.5c": 60,      # diff enclosure of licon in one direction
    "licon.8": 50,       # poly enclosure of licon
    "licon.8a": 80,      # poly enclosure of licon in one direction
    "licon.11": 55,      # diff licon to gate
    "licon.14": 190,     # poly licon to diff
    "licon.9+psdm.5a": 235,  # poly licon to p+ diff, as Magic checks it
    "licon.npc": 100,    # npc enclosure of poly licon, as Magic grows it
    "npc.1": 270,
    "npc.2": 270,
    # li1
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,          # li enclosure of licon in one direction
    "li.6": 56100,       # li area, nm^2 / 1000
    # mcon and met1
    "ct.1": 170,
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "m1.6": 83000,       # met1 area, nm^2 / 1000
    # implants
    "nsdm.enc": 125,
    "psdm.enc": 125,
    "hvtp.enc": 180,
}

AREA_SCALE = 1000   # li.6 and m1.6 are stored in nm^2 / 1000


def rule(name):
    if name not in RULES:
        raise KeyError(f"no rule {name} in the rule table")
    return RULES[name]
