# =============================================================================
# rules.py    SKY130 layout rules used by the cell generator
# =============================================================================

# Values in um. Names follow the rule numbers of the SKY130 periphery rules.

GRID            = 0.005     # manufacturing grid, and one unit of a .mag at magscale 1 2

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

GATE_LENGTH     = 0.15      # poly.1a, L of nfet_01v8 and pfet_01v8
LONG_GATE_MAX   = 1.00      # longest channel of a delay element
NFET_MIN_W      = 0.42
NFET_MAX_W      = 0.74      # finger limit of the hs template
PFET_MIN_W      = 0.42
PFET_MAX_W      = 1.12
DIFF_PAST_GATE  = 0.25      # poly.7, source and drain extension
POLY_ENDCAP     = 0.13      # poly.8

# -----------------------------------------------------------------------------
# Contacts
# -----------------------------------------------------------------------------

CONTACT         = 0.17      # licon.1 and ct.1
LICON_SPACE     = 0.17      # licon.2
DIFF_ENC        = 0.04      # licon.5a
DIFF_ENC_END    = 0.06      # licon.5c, two opposite sides
LICON_TO_GATE   = 0.055     # licon.11
POLY_ENC        = 0.05      # licon.8
POLY_ENC_END    = 0.08      # licon.8a, two opposite sides
LI_ENC_END      = 0.08      # li.5, two opposite sides
M1_ENC          = 0.03      # m1.4
M1_ENC_END      = 0.06      # m1.5, two opposite sides

# -----------------------------------------------------------------------------
# Interconnect
# -----------------------------------------------------------------------------

LI_WIDTH        = 0.17      # li.1
M1_WIDTH        = 0.14      # m1.1
M1_SPACE        = 0.14      # m1.2
POLY_SPACE      = 0.21      # poly.2
DIFF_SPACE      = 0.27      # difftap.3


def units(value_um):
    """Convert um to .mag units, refusing values off the grid."""
    count = round(value_um / GRID)
    if abs(count * GRID - value_um) > 1e-6:
        raise ValueError(f"{value_um} um is not on the {GRID} um grid")
    return count
