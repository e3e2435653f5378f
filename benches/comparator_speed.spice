comparator decision time at 2.3 mV over the common-mode window
* ------------------------------------------------------------------------------
* comparator_speed.spice  Comparator decision time at 2.3 mV
* ------------------------------------------------------------------------------

.param period = 62.5n
.param start  = 10n
.param delta  = 2.3m
.param rsrc   = 500
.param carray = 9.7p

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vssa   vssa  0  0

vclk   clk_src  vssa  pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclk   clk_src  clk   50

* ------------------------------------------------------------------------------
* Inputs and devices under test
* ------------------------------------------------------------------------------
* The input sign alternates every cycle, so outp toggles on every decision and
* each decision starts from the opposite latched state. The step lands 20 ns
* after each rising edge and settles for 8.8 time constants before the next.
.subckt comparator_cell clk vdda vcomp vssa outp outn cm=0.6 diff=2.3m
vinp   inp_src  vssa  pulse({cm+diff/2} {cm-diff/2} {start+20n} 1n 1n {period-1n} {2*period})
vinn   inn_src  vssa  pulse({cm-diff/2} {cm+diff/2} {start+20n} 1n 1n {period-1n} {2*period})
rinp   inp_src  inp   {rsrc}
rinn   inn_src  inn   {rsrc}
cinp   inp      vssa  {carray}
cinn   inn      vssa  {carray}

xdut   inp inn clk outp outn vcomp vssa  sar_comparator

* next-stage load, 5 fF wire and one inv_1 input
cloadp outp     vssa  5f
cloadn outn     vssa  5f
xldpn  loadp outp vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldpp  loadp outp vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xldnn  loadn outn vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldnp  loadn outn vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends comparator_cell

x450   clk vdda vdda     vssa outp450 outn450  comparator_cell cm=0.45 diff={delta}
x600   clk vdda vcomp600 vssa outp600 outn600  comparator_cell cm=0.60 diff={delta}
x750   clk vdda vdda     vssa outp750 outn750  comparator_cell cm=0.75 diff={delta}

* MSB case, top plates near vref and vssa
xmsb   clk vdda vdda     vssa outpmsb outnmsb  comparator_cell cm=0.60 diff=1.2

* own supply for the power figure
vcomp  vcomp600  0  {vdd}

.save i(vcomp) v(clk) v(vdda) v(outp450) v(outp600) v(outp750) v(outpmsb) v(outnmsb)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.tran 25p 520n

.control
set num_threads=1
run
linearize v(clk) v(vdda) v(outp450) v(outp600) v(outp750) v(outpmsb) i(vcomp)

* Crossings are found by counting samples on the old side of vdd/2 in a
* window, which avoids measure output that would read as figures.
let step   = 25p
let start  = 10n
let period = 62.5n
let half   = v(vdda)[0] / 2
let clock  = v(clk)
let worst  = 0
let wrong  = 0
let cycles = 8
let index  = 0

foreach cm 450 600 750 msb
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
  if index < 3 & delay > worst
    let worst = delay
  end
  let index = index + 1
end

let decision_ns = worst * 1e9
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong"

* supply energy over cycles 2 to 8, scaled to 8 decisions a microsecond
let supply = i(vcomp)
let first = floor((start + period - 1n) / step)
let last = first + floor(7 * period / step) - 1
let energy = -mean(supply[first,last]) * v(vdda)[0] * period
let power_uw = energy * 8e6 * 1e6
echo "power_uw = $&power_uw"
.endc

.end
