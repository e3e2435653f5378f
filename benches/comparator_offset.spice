comparator input-referred offset from clocked differential ramps
* ------------------------------------------------------------------------------
* comparator_offset.spice  Comparator offset and hysteresis from ramps
* ------------------------------------------------------------------------------

.param period = 62.5n
.param start  = 20n
.param rsrc   = 1k
.param carray = 9.7p
.param cm     = 0.6

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vssa   vssa  0  0

vclk   clk_src  vssa  pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclk   clk_src  clk   50

* ------------------------------------------------------------------------------
* Differential ramp
* ------------------------------------------------------------------------------
* ramp center, step a decision and half span in steps, set from the control block
vcenter  center  0  0
vstep    step    0  2.5m
vhalf    half    0  8

bdiff  diff  0  v = v(center) + v(step) * (v(half) - abs(max((time - {start}) / {period}, 0) - 2 * v(half)))

binp   inp_src  vssa  v = {cm} + v(diff) / 2
binn   inn_src  vssa  v = {cm} - v(diff) / 2
rinp   inp_src  inp   {rsrc}
rinn   inn_src  inn   {rsrc}
cinp   inp      vssa  {carray}
cinn   inn      vssa  {carray}

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xdut   inp inn clk outp outn vdda vssa  sar_comparator

* next-stage load, 5 fF wire and one inv_1 input
cloadp outp     vssa  5f
cloadn outn     vssa  5f
xldpn  loadp outp vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldpp  loadp outp vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xldnn  loadn outn vssa vssa  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldnp  loadn outn vdda vdda  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

.save v(clk) v(vdda) v(inp) v(inn) v(outp)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* A coarse rising ramp of 2.5 mV a decision finds the trip point to within
* 1.25 mV. A fine ramp of 0.1 mV a decision, up and then down around that
* point, gives the offset (mean of both trips) and the hysteresis. Keep the
* 50 ps step, because at 0.25 ns the nominal trip point moved by 10 mV.
.control
set num_threads=1

* coarse rising ramp, -20 mV to +20 mV
tran 0.05n 1.1u
linearize v(vdda) v(inp) v(inn) v(outp)
let step = 0.05n
let first = floor(20n / step)
let stride = floor(62.5n / step)
let hold = floor(25n / step)
let half = v(vdda)[0] / 2
let vdiff = v(inp) - v(inn)
let out = v(outp)
let found = 0
let coarse = 0
let k = 1
while k <= 16
  let now = first + k * stride
  let before = now - stride
  if out[before + hold] < half & out[now + hold] > half & found = 0
    let coarse = (vdiff[before] + vdiff[now]) / 2
    let found = 1
  end
  let k = k + 1
end

* fine ramp up and down around the coarse trip, 0.1 mV a decision
if found = 1
  alter vcenter dc = $&coarse
  alter vstep dc = 0.1m
  alter vhalf dc = 20
  tran 0.05n 5.1u
  linearize v(vdda) v(inp) v(inn) v(outp)
  let step = 0.05n
  let first = floor(20n / step)
  let stride = floor(62.5n / step)
  let hold = floor(25n / step)
  let half = v(vdda)[0] / 2
  let vdiff = v(inp) - v(inn)
  let out = v(outp)
  let rising = 0
  let falling = 0
  let found_rise = 0
  let found_fall = 0
  let k = 1
  while k <= 80
    let now = first + k * stride
    let before = now - stride
    if k <= 40 & out[before + hold] < half & out[now + hold] > half & found_rise = 0
      let rising = (vdiff[before] + vdiff[now]) / 2
      let found_rise = 1
    end
    if k > 40 & out[before + hold] > half & out[now + hold] < half & found_fall = 0
      let falling = (vdiff[before] + vdiff[now]) / 2
      let found_fall = 1
    end
    let k = k + 1
  end

  * a trip outside the fine window leaves the figures unprinted
  if found_rise = 1 & found_fall = 1
    let offset_mv = 1e3 * (rising + falling) / 2
    let hysteresis_mv = 1e3 * (rising - falling)
    echo "offset_mv = $&offset_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
  else
    echo "error: fine ramp found no trip in one direction"
  end
else
  echo "error: coarse ramp found no trip"
end
.endc

.end
