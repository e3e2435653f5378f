comparator decision time at 2.3 mV through the core's clock buffer
* ------------------------------------------------------------------------------
* comparator_decision.spice  Decision time at 2.3 mV from the logic's comp_clk
* ------------------------------------------------------------------------------

.param period = 62.5n
.param start  = 10n
.param delta  = 2.3m
.param rsrc   = 500
.param carray = 9.7p

* ------------------------------------------------------------------------------
* Supply and comparator clock
* ------------------------------------------------------------------------------
* comp_clk is the control logic's output pin with the 200 ps edges of the
* converter's logic bridge, as in the hold bench.
vdda   vdda     0     {vdd}
vssa   vssa     0     0

vclk   comp_clk vssa  pulse(0 {vdd} {start} 200p 200p {period/2-200p} {period})

* ------------------------------------------------------------------------------
* Comparator with its clock buffer
* ------------------------------------------------------------------------------
* The two inverters are those of sar_adc8_core between comp_clk and the
* comparator's clock pin, copied device for device (a test compares them),
* one copy a comparator. The input sign alternates every cycle, so outp
* toggles on every decision and each decision starts from the opposite
* latched state. The step lands 20 ns after each rising edge and settles for
* 8.8 time constants before the next.
.subckt comparator_cell comp_clk vdda vssa outp outn cm=0.6 diff=2.3m

xclock1n  comp_clk_b   comp_clk  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock1p  comp_clk_b   comp_clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock2n  comp_clock   comp_clk_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclock2p  comp_clock   comp_clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
cwire_clk    comp_clock vssa 5f

vinp   inp_src  vssa  pulse({cm+diff/2} {cm-diff/2} {start+20n} 1n 1n {period-1n} {2*period})
vinn   inn_src  vssa  pulse({cm-diff/2} {cm+diff/2} {start+20n} 1n 1n {period-1n} {2*period})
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

x450   comp_clk vdda vssa outp450 outn450  comparator_cell cm=0.45 diff={delta}
x600   comp_clk vdda vssa outp600 outn600  comparator_cell cm=0.60 diff={delta}
x750   comp_clk vdda vssa outp750 outn750  comparator_cell cm=0.75 diff={delta}

.save v(comp_clk) v(vdda) v(outp450) v(outp600) v(outp750)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 25p 520n

.control
set num_threads=1
run
linearize v(comp_clk) v(vdda) v(outp450) v(outp600) v(outp750)

* Each delay runs from comp_clk at half the supply to outp at half the
* supply. Crossings are found by counting samples on the old side of vdd/2
* in a window, which avoids measure output that would read as figures.
let step   = 25p
let start  = 10n
let period = 62.5n
let half   = v(vdda)[0] / 2
let clock  = v(comp_clk)
let worst  = 0
let wrong  = 0
let cycles = 8

foreach cm 450 600 750
  let out = v(outp$cm)
  let delay = 0
  let k = 2
  while k <= cycles
    let first = floor((start + (k - 1) * period - 1n) / step)
    let last = first + floor(26n / step)
    let edge_samples = clock[first,first + 80] lt half
    let tclk = (first + mean(edge_samples) * length(edge_samples)) * step

    * outp high on odd cycles, and the last decision held through reset
    let odd = k - 2 * floor(k / 2)
    if odd = 1
      let old_side = out[first,last] lt half
      let held = out[first] lt half
      let settled = out[last] gt half
    else
      let old_side = out[first,last] gt half
      let held = out[first] gt half
      let settled = out[last] lt half
    end
    let tout = (first + mean(old_side) * length(old_side)) * step
    let late = tout - tclk
    if late > 25n | held = 0 | settled = 0
      let wrong = wrong + 1
    end
    if late > delay
      let delay = late
    end
    let k = k + 1
  end

  let delay_ns = delay * 1e9
  echo "decision_ns_$cm = $&delay_ns"
  if delay > worst
    let worst = delay
  end
end

* a wrong, late or unheld decision leaves the figure out
echo "wrong_decisions = $&wrong"
if wrong = 0
  let decision_ns = worst * 1e9
  echo "decision_ns = $&decision_ns"
else
  echo "error: a decision was wrong, late or not held through reset"
end
.endc

.end
