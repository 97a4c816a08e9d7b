"""Guard ring: a contacted tap ring with li1 and met1 over it."""

from .draw import centred
from .tech import RULE

BAND = 290
IMPLANT = {"p": "psdm", "n": "nsdm"}


def ring(canvas, x1, y1, x2, y2, tap):
    """A ring of tap type 'p' (P+, for NMOS) or 'n' (N+, for PMOS) around the inner box. Returns the outer box."""
    if tap not in IMPLANT:
        raise ValueError(f"tap type is 'p' or 'n', not {tap!r}")
    outer = (x1 - BAND, y1 - BAND, x2 + BAND, y2 + BAND)
    bands = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    grow = RULE["implant_enc_diff"]
    for band in bands:
        for layer in ("tap", "li", "met1"):
            canvas.box(layer, *band)
        canvas.box(IMPLANT[tap], band[0] - grow, band[1] - grow, band[2] + grow, band[3] + grow)

    # cuts stay off the corner squares, so that li1 keeps its one-sided enclosure
    keep = RULE["li_enc_licon_one"]
    offset = (BAND - RULE["licon"]) // 2
    moffset = (BAND - RULE["mcon"]) // 2
    for size, space, layer, inset in ((RULE["licon"], RULE["licon_space"], "licon", offset),
                                      (RULE["mcon"], RULE["mcon_space"] + 10, "mcon", moffset)):
        for x in centred(x1 + keep, x2 - keep, size, space):
            canvas.box(layer, x, outer[1] + inset, x + size, outer[1] + inset + size)
            canvas.box(layer, x, y2 + inset, x + size, y2 + inset + size)
        for y in centred(y1 + keep, y2 - keep, size, space):
            canvas.box(layer, outer[0] + inset, y, outer[0] + inset + size, y + size)
            canvas.box(layer, x2 + inset, y, x2 + inset + size, y + size)
    return outer
