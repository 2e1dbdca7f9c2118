# tank buses of the tuning network, drawn by layout/vco_tune.py

# coplanar pair on met5 up the tank's axis, tankp left of it and tankn right
LAYER = "met5"
WIDTH = 6.0  # um, each strip
GAP = 1.6  # um, edge to edge
SPACING = WIDTH + GAP  # um, centre to centre
THICKNESS = 1.26  # um, met5

# ports on the pair at the centre unit, half the bank either way
TRUNK = 70.0  # um, ports to the farthest unit's branch, up or down
UNIT_PITCH = 10.0  # um, between the units' branches along the pair
STUB = 18.4  # um, each unit's branch on met5, strip edge to its bottom-plate vias
STUB_WIDTH = 3.2  # um
COUPLING_TRUNK = 40.0  # um, ports to the farthest coupling mim's nearer branch
COUPLING_STUB = 19.23  # um, strip edge to a coupling mim's bottom-plate strip
PADDING_STUB = 36.5  # um, strip edge to a padding mim's top-plate vias, at the ports
PADDING_LANE = 32.83  # um, met4 under the pair from a padding mim's bottom plate to the far strip
