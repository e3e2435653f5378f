comparator systematic offset by bisection of a held input
* ------------------------------------------------------------------------------
* comparator_systematic.spice  Systematic offset of the comparator by bisection
* ------------------------------------------------------------------------------

.param period = 62.5n
.param start  = 10n
.param rsrc   = 1k
.param carray = 9.7p
.param cm     = 0.6

vdda   vdda  0  {vdd}
vssa   vssa  0  0

* ------------------------------------------------------------------------------
* Comparator cell
* ------------------------------------------------------------------------------
* Each cell has its own clock, held differential input and load, so that the
* two cells below cannot disturb each other.
.subckt comparator_cell diff outp outn vdda vssa
vclk   clk_src  vssa  pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclk   clk_src  clk   50

binp   inp_src  vssa  v = {cm} + v(diff) / 2
binn   inn_src  vssa  v = {cm} - v(diff) / 2
rinp   inp_src  inp   {rsrc}
rinn   inn_src  inn   {rsrc}
cinp   inp      vssa  {carray}
cinn   inn      vssa  {carray}

xdut   inp inn clk outp outn vdda vssa  sar_comparator

* next-stage load, 5 fF wire and one inv_1 input
cloadp outp     vssa  5f
cloadn outn     vssa  5f
xldpn  loadp outp vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldpp  loadp outp vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xldnn  loadn outn vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldnp  loadn outn vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends comparator_cell

* ------------------------------------------------------------------------------
* Two cells, one for each previous decision
* ------------------------------------------------------------------------------
* The output latch holds the previous decision through reset. From a plain
* operating point it would sit at its metastable point and resolve during the
* evaluation, kicking di_a and di_b in opposite directions, so each cell starts
* with the latch in one of its two states.
vdiff_low   diff_low   0  0
vdiff_high  diff_high  0  0
xlow   diff_low   outp_low   outn_low   vdda vssa  comparator_cell
xhigh  diff_high  outp_high  outn_high  vdda vssa  comparator_cell
.nodeset v(outp_low)=0 v(outn_low)=1.6 v(outp_high)=1.6 v(outn_high)=0

.save v(outp_low) v(outn_low) v(outp_high) v(outn_high)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Every run starts from the operating point in reset and ends 25 ns into the
* first evaluation, where the sign of outp - outn is the decision, so no
* earlier decision enters the trip point. Each cell's trip point is bisected
* to 0.5 uV between -8 and +8 mV, and the offset is their mean. The step
* limit is 10 ps. On the drawn comparator it gave -0.0442, -0.0327 and
* -0.0728 mV at typical, slow and fast, and the same three figures to the
* last digit with a 5 ps limit and again with reltol 1e-4.
.control
set num_threads=1
set lo_low = -8m
set hi_low = 8m
set lo_high = -8m
set hi_high = 8m

* both ends must give their own decision in both cells
alter vdiff_low dc = $lo_low
alter vdiff_high dc = $lo_high
tran 10p 35n 0 10p
let last = length(v(outp_low)) - 1
let ends_ok = v(outp_low)[last] lt v(outn_low)[last] and v(outp_high)[last] lt v(outn_high)[last]
set ends_ok = "$&ends_ok"
alter vdiff_low dc = $hi_low
alter vdiff_high dc = $hi_high
tran 10p 35n 0 10p
let last = length(v(outp_low)) - 1
let ends_ok = $ends_ok and v(outp_low)[last] gt v(outn_low)[last] and v(outp_high)[last] gt v(outn_high)[last]

if ends_ok
  repeat 15
    let mid = ($lo_low + $hi_low) / 2
    set mid_low = "$&mid"
    let mid = ($lo_high + $hi_high) / 2
    set mid_high = "$&mid"
    alter vdiff_low dc = $mid_low
    alter vdiff_high dc = $mid_high
    tran 10p 35n 0 10p
    let last = length(v(outp_low)) - 1
    if v(outp_low)[last] > v(outn_low)[last]
      set hi_low = "$mid_low"
    else
      set lo_low = "$mid_low"
    end
    if v(outp_high)[last] > v(outn_high)[last]
      set hi_high = "$mid_high"
    else
      set lo_high = "$mid_high"
    end
  end
  let after_low_mv = 1e3 * ($lo_low + $hi_low) / 2
  let after_high_mv = 1e3 * ($lo_high + $hi_high) / 2
  let offset_mv = (after_low_mv + after_high_mv) / 2
  echo "offset_after_low_mv = $&after_low_mv"
  echo "offset_after_high_mv = $&after_high_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "error: a trip point lies outside -8 to +8 mV"
end
.endc

.end
