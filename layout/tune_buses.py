# tank buses of the tuning network, drawn by layout/vco_tune.py

# coplanar pair on met5 up the tank's axis, tankp left of it and tankn right
LAYER = "met5"
WIDTH = 7.0  # um, each strip
GAP = 1.6  # um, edge to edge
SPACING = WIDTH + GAP  # um, centre to centre
THICKNESS = 1.26  # um, met5

# ports on the pair at the centre unit, half the bank either way; the branches run in the gaps between
# the units' mims, one to every two units
TRUNK = 62.4  # um, ports to the farthest branch, up or down
UNIT_PITCH = 9.6  # um, between the units along the pair
STUB = 17.4  # um, each branch on met5, strip edge to its bottom-plate vias
STUB_WIDTH = 1.6  # um, between the top plates, 3.2 um past them
COUPLING_TRUNK = 43.2  # um, ports to the farthest coupling mim's nearer branch
COUPLING_STUB = 18.23  # um, strip edge to a coupling mim's bottom-plate strip
PADDING_STUB = 34.995  # um, strip edge to a padding mim's top-plate vias, on the centre unit's branch
PADDING_LANE = 33.83  # um, met4 under the pair from a padding mim's bottom plate to the far strip
