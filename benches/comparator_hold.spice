comparator output hold after the capturing clock edge
* ------------------------------------------------------------------------------
* comparator_hold.spice  Comparator outputs after the falling clock edge
* ------------------------------------------------------------------------------

.param period = 62.5n
.param start  = 10n
.param rsrc   = 500
.param carray = 9.7p

* ------------------------------------------------------------------------------
* Supply and comparator clock
* ------------------------------------------------------------------------------
* comp_clk is the control logic's output pin, driven with the 200 ps edges of
* the converter's logic bridge. A faster edge than a real cell gives can only
* shorten the delay measured here.
vdda   vdda     0     {vdd}
vssa   vssa     0     0

vclk   comp_clk vssa  pulse(0 {vdd} {start} 200p 200p {period/2-200p} {period})

* ------------------------------------------------------------------------------
* Comparator with its clock buffer
* ------------------------------------------------------------------------------
* The two inverters are those of sar_adc8_core between comp_clk and the
* comparator's clock pin, copied device for device (a test compares them).
* Each comparator gets its own copy, because a shared buffer would slow the
* edge. The input sign alternates every cycle and steps 1 ns after each
* falling edge, as the plates move in the converter, so every decision
* flips the outputs.
.subckt comparator_cell comp_clk vdda vssa outp outn cm=0.6 diff=0.3

xclock1n  comp_clk_b   comp_clk  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock1p  comp_clk_b   comp_clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock2n  comp_clock   comp_clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclock2p  comp_clock   comp_clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
cwire_clk comp_clock   vssa 5f

vinp   inp_src  vssa  pulse({cm+diff/2} {cm-diff/2} {start+period/2+1n} 1n 1n {period-1n} {2*period})
vinn   inn_src  vssa  pulse({cm-diff/2} {cm+diff/2} {start+period/2+1n} 1n 1n {period-1n} {2*period})
rinp   inp_src  inp   {rsrc}
rinn   inn_src  inn   {rsrc}
cinp   inp      vssa  {carray}
cinn   inn      vssa  {carray}

xdut   inp inn comp_clock outp outn vdda vssa  sar_comparator

* next-stage load, 5 fF wire and one inv_1 input
cloadp outp     vssa  5f
cloadn outn     vssa  5f
xldpn  loadp outp vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldpp  loadp outp vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xldnn  loadn outn vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldnp  loadn outn vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends comparator_cell

* MSB-sized residue, mid-sized ones over the common-mode window, and a small one
xmsb   comp_clk vdda vssa outpmsb   outnmsb   comparator_cell cm=0.60 diff=1.2
x450   comp_clk vdda vssa outp450   outn450   comparator_cell cm=0.45 diff=0.3
x600   comp_clk vdda vssa outp600   outn600   comparator_cell cm=0.60 diff=0.3
x750   comp_clk vdda vssa outp750   outn750   comparator_cell cm=0.75 diff=0.3
xsmall comp_clk vdda vssa outpsmall outnsmall comparator_cell cm=0.60 diff=2.3m

.save v(comp_clk) v(vdda) v(outpmsb) v(outnmsb) v(outp450) v(outn450) v(outp600)
+ v(outn600) v(outp750) v(outn750) v(outpsmall) v(outnsmall)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 25p 545n

.control
set num_threads=1
run
linearize v(comp_clk) v(vdda) v(outpmsb) v(outnmsb) v(outp450) v(outn450) v(outp600) v(outn600) v(outp750) v(outn750) v(outpsmall) v(outnsmall)

* Falling edges 1 to 8 capture decisions 1 to 8. From each, the window runs
* to 2 ns before the next falling edge, and an output has left its decided
* level once it is 10 % of the supply away from its rail. Crossings are
* found by vector operations, which avoids measure output that would read
* as figures.
let step    = 25p
let start   = 10n
let period  = 62.5n
let supply  = v(vdda)[0]
let half    = supply / 2
let high    = 0.9 * supply
let low     = 0.1 * supply
let clock   = v(comp_clk)
let span    = floor((period - 2n) / step)
let offsets = vector(span + 1)
let never   = 1e9
let least   = never
let moves   = 0
let undecided = 0
let cycles  = 8

foreach name outpmsb outnmsb outp450 outn450 outp600 outn600 outp750 outn750 outpsmall outnsmall
  let out = v($name)
  let k = 1
  while k <= cycles
    * falling edge of comp_clk at the logic output, at half the supply
    let first = floor((start + (k - 1) * period + period / 2 - 1n) / step)
    let edge_samples = clock[first,first + 80] gt half
    let tfall = (first + mean(edge_samples) * length(edge_samples)) * step
    let index = floor(tfall / step) + 1

    let window = out[index,index + span]
    let level = out[index]
    let decided = 1
    if level > high
      let moved = window lt high
    else
      if level < low
        let moved = window gt low
      else
        let decided = 0
        let undecided = undecided + 1
      end
    end

    if decided = 1
      let offset = vecmin(offsets + (1 - moved) * never)
      if offset < never
        let moves = moves + 1
        let delay = (index + offset) * step - tfall
        if delay < least
          let least = delay
        end
      end
    end
    let k = k + 1
  end
end

echo "undecided_edges = $&undecided"
echo "output_moves = $&moves"

* Every decision after the first flips the outputs, so each window must
* hold a move. A missing move or an undecided output leaves the figure out.
if undecided = 0 & moves = 10 * cycles
  let clock_to_output_min_ns = least * 1e9
  echo "clock_to_output_min_ns = $&clock_to_output_min_ns"
else
  echo "ERROR: comparator outputs undecided or not flipping, no hold figure"
end
.endc

.end
