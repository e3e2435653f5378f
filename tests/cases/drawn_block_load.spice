* ------------------------------------------------------------------------------
* drawn_block_load.spice  Neighbour cell of 1.8 Mohm
* ------------------------------------------------------------------------------
.subckt load_cell top bottom
r1 top bottom 1.8meg
.ends load_cell
