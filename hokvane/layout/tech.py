# ------------------------------------------------------------------------------
# tech.py    SG13G2 layers and drawing rules
# ------------------------------------------------------------------------------

import os
import shutil
import sys
import tempfile

import klayout.db as db

# ------------------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL1PIN = (8, 2)
METAL1TXT = (8, 25)
METAL2    = (10, 0)
METAL2PIN = (10, 2)
METAL2TXT = (10, 25)
PSD       = (14, 0)
VIA1      = (19, 0)
SALBLOCK  = (28, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
METAL3PIN = (30, 2)
METAL3TXT = (30, 25)
VIA3      = (49, 0)
METAL4    = (50, 0)
METAL4PIN = (50, 2)
METAL4TXT = (50, 25)
VIA4      = (66, 0)
METAL5    = (67, 0)
METAL5PIN = (67, 2)
METAL5TXT = (67, 25)
MIM       = (36, 0)
VMIM      = (129, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1PIN = (126, 2)
TOPMETAL1TXT = (126, 25)
NWELL     = (31, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)

PIN_LAYERS = {
    METAL1: (METAL1PIN, METAL1TXT),
    METAL2: (METAL2PIN, METAL2TXT),
    METAL3: (METAL3PIN, METAL3TXT),
    METAL4: (METAL4PIN, METAL4TXT),
    METAL5: (METAL5PIN, METAL5TXT),
    TOPMETAL1: (TOPMETAL1PIN, TOPMETAL1TXT),
}

# ------------------------------------------------------------------------------
# Rules in nm (SG13G2 Layout Rules)
# ------------------------------------------------------------------------------

DBU  = 0.001
GRID = 5         # drawing grid in nm

GATE_L          = 130     # Gat.a
POLY_ENDCAP     = 180     # Gat.b
POLY_SPACE      = 180     # Gat.c
POLY_ACTIV      = 70      # Gat.d
CONT_SIZE       = 160     # Cnt.a
CONT_SPACE      = 180     # Cnt.b
CONT_ACTIV_ENC  = 70      # Cnt.c
CONT_POLY_ENC   = 70      # Cnt.d
CONT_GATE       = 110     # Cnt.f
CONT_POLY_ACTIV = 140     # Cnt.e
ACTIV_SPACE     = 210     # Act.b
M1_WIDTH        = 160     # M1.a
M1_SPACE        = 180     # M1.b
M1_WIDE_SPACE   = 220     # M1.e
VIA_SIZE        = 190     # V1.a
VIA_SPACE       = 220     # V1.b
VIA_ENC         = 10      # V1.c
VIA_ENC_END     = 50      # V1.c1
MN_WIDTH        = 200     # Mn.a
MN_SPACE        = 210     # Mn.b
MN_WIDE_SPACE   = 240     # Mn.e
PSD_ACTIV_ENC   = 30      # pSD.c1
NWELL_ACTIV_ENC = 310     # NW.c
NWELL_NTAP_ENC  = 240     # NW.e
VIA_ARRAY_SPACE = 290     # V1.b1 to V4.b1, arrays over 3 x 3
TOPVIA_SIZE     = 420     # TV1.a
TOPVIA_SPACE    = 420     # TV1.b
TOPVIA_M5_ENC   = 100     # TV1.c
TOPVIA_TM1_ENC  = 420     # TV1.d
TM1_WIDTH       = 1640    # TM1.a
MIM_TM1_SPACE   = 600     # MIM.e

# ------------------------------------------------------------------------------
# Kit PCell library
# ------------------------------------------------------------------------------

def load_pcells():
    """Registers the kit's SG13_dev library and returns it."""
    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the SG13_dev PCells cannot be loaded")
    klayout_dir = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    for path in ("python", "python/pycell4klayout-api/source/python"):
        full = os.path.join(klayout_dir, path)
        if full not in sys.path:
            sys.path.append(full)
    # The kit's library writes its preprocessed modules under fixed names in
    # the temp folder, so builds that run side by side collide. Each load gets
    # a private temp folder.
    private = tempfile.mkdtemp(prefix="hokvane-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not register")
    return library
