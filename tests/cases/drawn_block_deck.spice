drawn block case
* ------------------------------------------------------------------------------
* drawn_block_deck.spice  Deck for the drawn block tests
* ------------------------------------------------------------------------------
vsupply supply 0 {vdd}
xprobe  supply middle probe_cell
xload   middle 0 load_cell

.control
op
let current_ua = -1e6 * i(vsupply)
let middle_v = v(middle)
echo "current_ua = $&current_ua"
echo "middle_v = $&middle_v"
.endc

.end
