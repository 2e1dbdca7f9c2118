* the tank's own mode lies between these bounds; a reading outside them is another mode, such as the
* tank buses' own near 49 GHz
.csparam tank_mode_low=1.5e9
.csparam tank_mode_high=4e9
