"""GDS layer numbers of the IHP SG13G2 kit (sg13g2.lyp), by the kit's layer names."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
PRBOUNDARY = (189, 4)

# database unit of our GDS, in um
DBU = 0.001


def um(value):
    """A length in um as whole database units."""
    return int(round(value / DBU))
