* ------------------------------------------------------------------------------
* drawn_block_schematic.spice  Schematic probe cell of 3.6 Mohm
* ------------------------------------------------------------------------------
.subckt probe_cell top bottom
r1 top bottom 3.6meg
.ends probe_cell
