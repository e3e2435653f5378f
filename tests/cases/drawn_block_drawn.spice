* ------------------------------------------------------------------------------
* drawn_block_drawn.spice  Drawn probe cell of 1.8 Mohm
* ------------------------------------------------------------------------------
.subckt probe_cell top bottom
r1 top bottom 1.8meg
.ends probe_cell
