* ------------------------------------------------------------------------------
* drawn_block_broken.spice  Probe cell with a device of no known model
* ------------------------------------------------------------------------------
.subckt probe_cell top bottom
m1 top top bottom bottom no_such_model w=1u l=1u
.ends probe_cell
