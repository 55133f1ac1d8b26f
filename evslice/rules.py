# ----------------------------------------------------------------------------
# rules.py: design rules the slice generator draws to
# ----------------------------------------------------------------------------
#
# Values are in nm. Each rule carries its name and the section of
# "SG13G2 Layout Rules Rev. 0.4" (IHP, 2024-12-19) that states it.

from dataclasses import dataclass

DOCUMENT = "SG13G2 Layout Rules Rev. 0.4"


@dataclass(frozen=True)
class Rule:
    name: str
    section: str
    value: int
    about: str

    def cite(self):
        return f"{DOCUMENT}, section {self.section}, rule {self.name}"


def _rules(*rows):
    return {row[0]: Rule(*row) for row in rows}


# ---- rule table ------------------------------------------------------------

RULES = _rules(
    ("grid",    "3.1",  5,   "drawing grid"),
    ("NW.a",    "5.1",  620, "NWell width"),
    ("NW.c",    "5.1",  310, "NWell enclosure of P+Activ"),
    ("NW.d",    "5.1",  310, "NWell space to external N+Activ"),
    ("NW.e",    "5.1",  240, "NWell enclosure of NWell tie"),
    ("NW.f",    "5.1",  240, "NWell space to substrate tie"),
    ("Act.a",   "5.5",  150, "Activ width"),
    ("Act.b",   "5.5",  210, "Activ space"),
    ("Act.c",   "5.5",  230, "Activ drain/source extension"),
    ("Gat.a",   "5.8",  130, "GatPoly width"),
    ("Gat.b",   "5.8",  180, "GatPoly space"),
    ("Gat.c",   "5.8",  180, "GatPoly end cap over Activ"),
    ("Gat.d",   "5.8",  70,  "GatPoly space to Activ"),
    ("pSD.c",   "5.10", 180, "pSD enclosure of P+Activ in NWell"),
    ("pSD.d",   "5.10", 180, "pSD space to unrelated N+Activ in PWell"),
    ("pSD.d1",  "5.10", 30,  "pSD space to N+Activ in NWell"),
    ("pSD.i",   "5.10", 300, "pSD enclosure of PFET gate"),
    ("pSD.j",   "5.10", 300, "pSD space to NFET gate"),
    ("Cnt.a",   "5.14", 160, "Cont width, exact"),
    ("Cnt.b",   "5.14", 180, "Cont space"),
    ("Cnt.c",   "5.14", 70,  "Activ enclosure of Cont"),
    ("Cnt.d",   "5.14", 70,  "GatPoly enclosure of Cont"),
    ("Cnt.e",   "5.14", 140, "Cont on GatPoly space to Activ"),
    ("Cnt.f",   "5.14", 110, "Cont on Activ space to GatPoly"),
    ("M1.a",    "5.16", 160, "Metal1 width"),
    ("M1.b",    "5.16", 180, "Metal1 space"),
    ("M1.c1",   "5.16", 50,  "Metal1 endcap enclosure of Cont"),
    ("M1.e",    "5.16", 220, "Metal1 space beside a line over 0.3 um wide, run over 1 um"),
    ("Mn.a",    "5.17", 200, "Metal2 and Metal3 width"),
    ("Mn.b",    "5.17", 210, "Metal2 and Metal3 space"),
    ("Mn.c",    "5.17", 5,   "Metal(n) enclosure of Via(n-1)"),
    ("Mn.c1",   "5.17", 50,  "Metal(n) endcap enclosure of Via(n-1)"),
    ("Mn.d",    "5.17", 144000, "Metal2 and Metal3 area, in nm2"),
    ("M1.d",    "5.16", 90000,  "Metal1 area, in nm2"),
    ("V1.a",    "5.19", 190, "Via1 width, exact"),
    ("V1.b",    "5.19", 220, "Via1 space"),
    ("V1.c",    "5.19", 10,  "Metal1 enclosure of Via1"),
    ("V1.c1",   "5.19", 50,  "Metal1 endcap enclosure of Via1"),
    ("Vn.a",    "5.20", 190, "Via2 width, exact"),
    ("Vn.c",    "5.20", 5,   "Metal2 enclosure of Via2"),
    ("Vn.c1",   "5.20", 50,  "Metal2 endcap enclosure of Via2"),
)


def value(name):
    return RULES[name].value


def cite(name):
    return RULES[name].cite()
